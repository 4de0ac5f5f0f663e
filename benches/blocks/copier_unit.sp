copier_unit: development bench of the copier (with its splitter)

* OPTIONS AND PARAMETERS
* The largest step is 0.1 us, because coarser steps drift by 1 % over a 250 us hold.
.param iunit=0.9375u

* SUPPLIES
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}

* DAC STAND-IN
* The code is the voltage of VKC, altered for each run.
VKC kc 0 48
VEN en 0 PWL(0 1 17.5u 1 17.51u 0)
BDAC nd 0 I = v(kc)*{iunit}*v(en)
RDAC nd 0 10Meg
VIN ina in 0
XMI1 nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMI2 ina nd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* BIAS CURRENTS
IIS vdd is 1u
RIS vdd is 10Meg
IIBC vdd ibc 2u
RIBC vdd ibc 10Meg

* CONTROLS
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

* DUT
XDUT in in out rep a_on b_on c_on leak_a leak_b zero reg0 reg1 reg2 reg3 reg4
+ decay0 decay1 decay2 decay3 is ibc vdd 0 copier

* LOAD
* The wells sit on the measured side, so VMEAS reads all of OUT's current.
VMEAS vddh hs 0
XL1 hs out hm hs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL2 hm out out hs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* THRESHOLD PROBE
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
* Plots change with each analysis, so the two constants are kept as shell variables.
set vt = $&vtv
set vdd = $&vddv
save i(vmeas) i(vin) v(in) v(xdut.ga) v(xdut.gc) v(xdut.ya) v(xdut.xaa.d0) v(xdut.xaa.d1) v(xdut.xaa.d2) v(xdut.xaa.d3) v(xdut.xaa.d4)
* region ends, replication only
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
* phases with DECAY 0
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
* decay at code 48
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
