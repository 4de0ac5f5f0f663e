copier_unit: development bench of the copier (with its splitter)
* Serves: the copier's first-cut figures (no sign-off row). Max step 0.1 us: coarser steps drift by ~1 %
* over a 250 us hold (BSIM4 charge error), not the circuit. Input: a PMOS mirror of kit devices fed by
* a bench current source of code x 0.9375 uA in parallel with 10 MOhm; it stands for the DAC, which is
* on until 0.5 us after replication. Controls: PWL sources with 10 ns edges behind 1 kOhm.
* OUT: a cascoded PMOS diode of 5 V kit devices at VDDH, standing for the H-bridge input.
* Sequence: ZERO 0..0.8 us (storage gates to VSS), REP 1..17 us, gap, A_ON + C_ON (+ LEAK_A) from 18 us.
* Figures:
*   vt_mem              extrapolated threshold of a REG4 memory device at this corner (sqrt-I fit, V)
*   vov_cN              V(GA) at the end of replication minus vt_mem, code N at each region's ends (V)
*   vin_rep_cN          V(IN) at the end of replication (V); vd_rep_cN the memory drain there
*   icp10_cN, icp200_cN Icp 10 us and 200 us after the phase starts, DECAY = 0 (uA); err*_lsb_cN the
*                       error against N x 0.625 uA in LSB of 0.625 uA
*   vy_hold_cN          the array drain Y (X node) in hold (V)
*   copy_err10_lsb_cN   Icp(10 us) - 2/3 of the input current measured in replication, in LSB: the
*                       copier's own error, without the bench mirror's
*   droop_mc_pct        MC's current change over 250 us of hold (19.5..269.5 us), 2 dV(GC)/Vov (%),
*                       code 48; dvgc_250us_uv the gate's change (uV)
*   taup_dN_us          tau' = Vov(0) / (dV(GA)/dt) measured over 10..200 us at code 48, DECAY = N
*   decay_best          the DECAY setting whose tau' is nearest 888 us (tau' scales as 1/DECAY)

* ---- options and parameters
.param iunit=0.9375u

* ---- supplies
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}

* ---- input: bench current source (|| 10 MOhm) into a PMOS mirror of kit devices; the code is the
* voltage of VKC (altered per run), the source is on until 17.5 us (VEN)
VKC kc 0 48
VEN en 0 PWL(0 1 17.5u 1 17.51u 0)
BDAC nd 0 I = v(kc)*{iunit}*v(en)
RDAC nd 0 10Meg
VIN ina in 0
XMI1 nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMI2 ina nd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- bias currents (sourced into the pins, || 10 MOhm)
IIS vdd is 1u
RIS vdd is 10Meg
IIBC vdd ibc 2u
RIBC vdd ibc 10Meg

* ---- controls: PWL, 10 ns edges, behind 1 kOhm; static ones are DC sources altered per run
VZERO zs 0 PWL(0 {vdd} 0.8u {vdd} 0.81u 0)
RZERO zs zero 1k
VREP reps 0 PWL(0 0 1u 0 1.01u {vdd} 17u {vdd} 17.01u 0)
RREP reps rep 1k
VAON aos 0 PWL(0 0 18u 0 18.01u {vdd})
RAON aos a_on 1k
VCON cos 0 PWL(0 0 18u 0 18.01u {vdd})
RCON cos c_on 1k
VLKA las 0 PWL(0 0 18u 0 18.01u {vdd})
RLKA las leak_a 1k
VBON bos 0 0
RBON bos b_on 1k
VLKB lbs 0 0
RLKB lbs leak_b 1k
VR0 r0s 0 0
VR1 r1s 0 0
VR2 r2s 0 0
VR3 r3s 0 0
VR4 r4s 0 {vdd}
RR0 r0s reg0 1k
RR1 r1s reg1 1k
RR2 r2s reg2 1k
RR3 r3s reg3 1k
RR4 r4s reg4 1k
VD0 d0s 0 0
VD1 d1s 0 0
VD2 d2s 0 0
VD3 d3s 0 0
RD0 d0s decay0 1k
RD1 d1s decay1 1k
RD2 d2s decay2 1k
RD3 d3s decay3 1k

* ---- DUT
XDUT in in out rep a_on b_on c_on leak_a leak_b zero reg0 reg1 reg2 reg3 reg4
+ decay0 decay1 decay2 decay3 is ibc vdd 0 copier

* ---- load: cascoded PMOS diode of 5 V devices at VDDH (H-bridge input); wells on the measured
* side, so that VMEAS reads all of the current into OUT
VMEAS vddh hs 0
XL1 hs out hm hs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL2 hm out out hs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- threshold probe: a REG4 memory device at the memory drain voltage
VTG tg 0 0.9
VTD td 0 0.42
XVT td tg 0 0 sky130_fd_pr__nfet_01v8 w=6.6 l=8 ad=1.914 as=1.914 pd=13.78 ps=13.78

.control
save v(tg) i(vtd) v(vdd)
dc VTG 0.3 1.4 0.002
let it = -i(vtd)
meas dc va find v(tg) when it=6u
meas dc vb find v(tg) when it=16u
let vtv = (va*sqrt(16)-vb*sqrt(6))/(sqrt(16)-sqrt(6))
let vddv = v(vdd)[0]
echo "vt_mem = $&vtv"
* plots change with each analysis: keep the two constants as shell variables
set vt = $&vtv
set vdd = $&vddv
save i(vmeas) i(vin) v(in) v(xdut.ga) v(xdut.gc) v(xdut.ya) v(xdut.xaa.d0) v(xdut.xaa.d1) v(xdut.xaa.d2) v(xdut.xaa.d3) v(xdut.xaa.d4)
* ---- region ends: replication only
foreach c 1 2 3 5 6 12 13 28 29 63
  let cv = $c
  let r0 = $vdd*(cv <= 2)
  let r1 = $vdd*(cv >= 3)*(cv <= 5)
  let r2 = $vdd*(cv >= 6)*(cv <= 12)
  let r3 = $vdd*(cv >= 13)*(cv <= 28)
  let r4 = $vdd*(cv >= 29)
  alter VKC dc = $c
  alter VR0 dc = $&r0
  alter VR1 dc = $&r1
  alter VR2 dc = $&r2
  alter VR3 dc = $&r3
  alter VR4 dc = $&r4
  tran 50n 17.2u
  meas tran vg find v(xdut.ga) at=16.9u
  meas tran vi find v(in) at=16.9u
  let cv = $c
  let rg = 0*(cv <= 2) + 1*(cv >= 3)*(cv <= 5) + 2*(cv >= 6)*(cv <= 12) + 3*(cv >= 13)*(cv <= 28) + 4*(cv >= 29)
  set rgi = $&rg
  let vdr = v(xdut.xaa.d$rgi)
  meas tran vd find vdr at=16.9u
  let vov = vg - $vt
  echo "vov_c$c = $&vov"
  echo "vd_rep_c$c = $&vd"
  if $c = 1 or $c = 63
    echo "vin_rep_c$c = $&vi"
  end
end
* ---- phases with DECAY = 0: icp 10 us and 200 us after the phase starts (18 us)
foreach c 1 12 13 48 63
  let cv = $c
  let r0 = $vdd*(cv <= 2)
  let r1 = $vdd*(cv >= 3)*(cv <= 5)
  let r2 = $vdd*(cv >= 6)*(cv <= 12)
  let r3 = $vdd*(cv >= 13)*(cv <= 28)
  let r4 = $vdd*(cv >= 29)
  alter VKC dc = $c
  alter VR0 dc = $&r0
  alter VR1 dc = $&r1
  alter VR2 dc = $&r2
  alter VR3 dc = $&r3
  alter VR4 dc = $&r4
  tran 50n 270u 0 0.1u
  let cv = $c
  let icp = i(vmeas)
  let iin = i(vin)
  meas tran iin10 find iin at=17u
  meas tran i10 find icp at=28u
  meas tran i200 find icp at=218u
  meas tran vy find v(xdut.ya) at=28u
  let i10u = i10*1e6
  let i200u = i200*1e6
  let e10 = (i10 - cv*0.625e-6)/0.625e-6
  let e200 = (i200 - cv*0.625e-6)/0.625e-6
  echo "icp10_c$c = $&i10u"
  echo "icp200_c$c = $&i200u"
  echo "err10_lsb_c$c = $&e10"
  echo "err200_lsb_c$c = $&e200"
  echo "vy_hold_c$c = $&vy"
  let ec = (i10 - 2*iin10/3)/0.625e-6
  echo "copy_err10_lsb_c$c = $&ec"
  if $c = 48
    meas tran gc0 find v(xdut.gc) at=19.5u
    meas tran gc1 find v(xdut.gc) at=269.5u
    let droop = 200*(gc0-gc1)/(gc0-$vt)
    let dgc = (gc0-gc1)*1e6
    echo "dvgc_250us_uv = $&dgc"
    echo "droop_mc_pct = $&droop"
  end
end
* ---- decay at code 48: tau' at DECAY = 8, then at the setting nearest 888 us
let vd3 = $vdd
alter VD3 dc = $&vd3
tran 50n 268u 0 0.1u
meas tran ga0 find v(xdut.ga) at=18.2u
meas tran ga1 find v(xdut.ga) at=28u
meas tran ga2 find v(xdut.ga) at=218u
let taup = (ga0 - $vt)*190e-6/(ga1 - ga2)
let taupu = taup*1e6
echo "taup_d8_us = $&taupu"
let db = floor(8*taup/888e-6 + 0.5)
let db = db*(db le 15) + 15*(db gt 15)
echo "decay_best = $&db"
let b0 = $vdd*(db - 2*floor(db/2))
let b1 = $vdd*(floor(db/2) - 2*floor(db/4))
let b2 = $vdd*(floor(db/4) - 2*floor(db/8))
let b3 = $vdd*(floor(db/8) - 2*floor(db/16))
alter VD0 dc = $&b0
alter VD1 dc = $&b1
alter VD2 dc = $&b2
alter VD3 dc = $&b3
tran 50n 268u 0 0.1u
meas tran ga0 find v(xdut.ga) at=18.2u
meas tran ga1 find v(xdut.ga) at=28u
meas tran ga2 find v(xdut.ga) at=218u
let taup = (ga0 - $vt)*190e-6/(ga1 - ga2)
let taupu = taup*1e6
echo "taup_best_us = $&taupu"
let icp = i(vmeas)
meas tran i10 find icp at=28u
meas tran i200 find icp at=218u
let rat = i200/i10
echo "icp_ratio_200_10_best = $&rat"
.endc
.end
