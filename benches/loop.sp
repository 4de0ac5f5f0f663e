loop: the copier's replication loop, Tian's loop-gain probe between IN and INS

* OPTIONS
* Device bypass stays off, because with it the operating point at ss_cold lands on a false
* solution, the copier's logic at mid-rail and a milliamp through the probe.
.option bypass=0

* SUPPLIES AND REFERENCE
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
IREF 0 iref dc 10u
RIREF iref 0 10meg
VHI hi_s 0 {vdd}
VLO lo_s 0 0

* CONTROLS
RREP hi_s rep 1k
RAON lo_s a_on 1k
RBON lo_s b_on 1k
RCON lo_s c_on 1k
RLKA lo_s leak_a 1k
RLKB lo_s leak_b 1k
RZERO lo_s zero 1k
RK0 lo_s dec0 1k
RK1 lo_s dec1 1k
RK2 lo_s dec2 1k
RK3 lo_s dec3 1k
REN hi_s dac_en 1k
RSE1 lo_s src_e1 1k
RSE2 lo_s src_e2 1k
RSD lo_s src_dump 1k
RPRE hi_s pre 1k
RKE1 hi_s snk_e1 1k
RKE2 hi_s snk_e2 1k
RRNG hi_s rng 1k
RCEN lo_s cmp_en 1k

* code and region, set for each code
VD0 d0_s 0 0
VD1 d1_s 0 0
VD2 d2_s 0 0
VD3 d3_s 0 0
VD4 d4_s 0 0
VD5 d5_s 0 0
RD0 d0_s dac_d0 1k
RD1 d1_s dac_d1 1k
RD2 d2_s dac_d2 1k
RD3 d3_s dac_d3 1k
RD4 d4_s dac_d4 1k
RD5 d5_s dac_d5 1k
VR0 r0_s 0 0
VR1 r1_s 0 0
VR2 r2_s 0 0
VR3 r3_s 0 0
VR4 r4_s 0 0
RR0 r0_s reg0 1k
RR1 r1_s reg1 1k
RR2 r2_s reg2 1k
RR3 r3_s reg3 1k
RR4 r4_s reg4 1k

* DUT
XBIAS iref ib_dac ib_cmp is_spl ib_cp ib_hb vdd vddh 0 bias
XDAC ib_dac dac_d0 dac_d1 dac_d2 dac_d3 dac_d4 dac_d5 dac_en idac vdd 0 dac
XCP idac ins icp rep a_on b_on c_on leak_a leak_b zero reg0 reg1 reg2 reg3 reg4
+ dec0 dec1 dec2 dec3 is_spl ib_cp vdd 0 copier
XHB icp ib_hb src_e1 src_e2 src_dump snk_e1 snk_e2 rng zero pre e1 e2 vdd vddh 0 hbridge
XCMP e1 e2 cmp_en cmp ib_cmp vdd 0 comparator
Cw_idac idac 0 30f $ estimated wire load
Cw_icp icp 0 30f $ estimated wire load
Ccmp cmp 0 10f
RLOAD e2 nl 3.7k
CLOAD nl e1 240n

* PROBE
VPRB idac ins dc 0 ac 1
IPRB 0 idac dc 0 ac 0

* CONTROL
.control
save v(idac) i(vprb) v(vdd)
op
let vddv = v(vdd)
set vdd = $&vddv
set pmin = 999
set gmleast = 999
set fuhighest = 0

foreach c 1 2 3 5 6 12 13 28 29 63
  let cv = $c
  let b0 = $vdd*(cv - 2*floor(cv/2))
  let b1 = $vdd*(floor(cv/2) - 2*floor(cv/4))
  let b2 = $vdd*(floor(cv/4) - 2*floor(cv/8))
  let b3 = $vdd*(floor(cv/8) - 2*floor(cv/16))
  let b4 = $vdd*(floor(cv/16) - 2*floor(cv/32))
  let b5 = $vdd*(floor(cv/32) - 2*floor(cv/64))
  alter VD0 dc = $&b0
  alter VD1 dc = $&b1
  alter VD2 dc = $&b2
  alter VD3 dc = $&b3
  alter VD4 dc = $&b4
  alter VD5 dc = $&b5
  let r0 = $vdd*(cv <= 2)
  let r1 = $vdd*(cv >= 3)*(cv <= 5)
  let r2 = $vdd*(cv >= 6)*(cv <= 12)
  let r3 = $vdd*(cv >= 13)*(cv <= 28)
  let r4 = $vdd*(cv >= 29)
  alter VR0 dc = $&r0
  alter VR1 dc = $&r1
  alter VR2 dc = $&r2
  alter VR3 dc = $&r3
  alter VR4 dc = $&r4

  * a false operating point would pass current through the probe
  op
  let iprobe = abs(i(vprb))
  let vin = v(idac)
  set iprobe = $&iprobe
  set vin = $&vin

  * voltage injection, then current injection
  alter VPRB ac = 1
  alter IPRB ac = 0
  ac dec 20 10 10g
  let vx = v(idac)
  let ix = i(vprb)
  set first = $curplot
  alter VPRB ac = 0
  alter IPRB ac = 1
  ac dec 20 10 10g
  let vy = {$first}.vx
  let iy = {$first}.ix
  let tl = -1/(1 - 1/(2*(iy*v(idac) - vy*i(vprb)) + vy + i(vprb)))

  * unity gain: phase margin; phase at -180 deg: gain margin
  let tmag = abs(tl)
  let tph = 180/pi*cph(tl)
  let f = real(frequency)
  let n = length(f)
  let ku = 0
  let kp = 0
  let k = 1
  while k < n
    if ku = 0 and tmag[k] < 1 and tmag[k-1] >= 1
      let ku = k
    end
    if kp = 0 and tph[k] < -180 and tph[k-1] >= -180
      let kp = k
    end
    let k = k + 1
  end
  if ku > 0 and $iprobe < 1e-9
    let w = ln(tmag[ku-1])/(ln(tmag[ku-1]) - ln(tmag[ku]))
    let ugf = exp(ln(f[ku-1]) + w*(ln(f[ku]) - ln(f[ku-1])))/1e6
    let pm = 180 + tph[ku-1] + w*(tph[ku] - tph[ku-1])
  else
    let ugf = 0
    let pm = -999
  end
  let dc_db = 20*log10(tmag[0])
  echo "vin_v_c$c = $vin"
  echo "pm_deg_c$c = $&pm"
  echo "fu_mhz_c$c = $&ugf"
  echo "dcgain_db_c$c = $&dc_db"
  if kp > 0
    let w = (tph[kp-1] + 180)/(tph[kp-1] - tph[kp])
    let gmg = -20*log10(tmag[kp-1]) + w*20*(log10(tmag[kp-1]) - log10(tmag[kp]))
    echo "gain_margin_db_c$c = $&gmg"
    if gmg < $gmleast
      set gmleast = $&gmg
    end
  end
  if pm < $pmin
    set pmin = $&pm
  end
  if ugf > $fuhighest
    set fuhighest = $&ugf
  end
end
echo "pm_deg = $pmin"
echo "gain_margin_db = $gmleast"
echo "fu_mhz = $fuhighest"
.endc
.end
