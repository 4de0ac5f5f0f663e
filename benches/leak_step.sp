kulora leak_step: the splitter's leak after its code changes in INTER, into the park

* The copier holds with both leak switches open, as in INTER, so the leak is drawn from IBC
* through the park.

* SUPPLIES AND REFERENCE
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IREF 0 iref dc 10u
RIREF iref 0 10meg
VHI hi_s 0 {vdd}
VLO lo_s 0 0

* PARAMETERS
* rise = 1: DECAY 0 to 15, else 15 to 0; settled = 1 holds the new code from the start
.param rise = 1
.param settled = 0
.param vclamp = 0.8
.param kfrom = {(rise > 0.5) ? 0 : vdd}
.param kto = {(rise > 0.5) ? vdd : 0}
.param kstart = {(settled > 0.5) ? kto : kfrom}

* SOURCES
VK k_s 0 pwl(0 {kstart} 5u {kstart} 5.002u {kto})
RK0 k_s dec0 1k
RK1 k_s dec1 1k
RK2 k_s dec2 1k
RK3 k_s dec3 1k
RREP lo_s rep 1k
RAON lo_s a_on 1k
RBON lo_s b_on 1k
RCON lo_s c_on 1k
RLKA lo_s leak_a 1k
RLKB lo_s leak_b 1k
RZERO lo_s zero 1k
RG4 hi_s reg4 1k
RG3 lo_s reg3 1k
RG2 lo_s reg2 1k
RG1 lo_s reg1 1k
RG0 lo_s reg0 1k

* DUT
XBIAS iref ib_dac ib_cmp is_spl ib_cp ib_hb vdd vddh 0 bias
XCP idac idac icp rep a_on b_on c_on leak_a leak_b zero reg0 reg1 reg2 reg3 reg4
+ dec0 dec1 dec2 dec3 is_spl ib_cp vdd 0 copier
RDAC ib_dac vdd 1G
RCMP ib_cmp vdd 1G
RHB vddh ib_hb 1G
RICP vdd icp 1G
Cw_idac idac 0 30f

* IBC held near where the bias leaves it, by a source without a series resistor: the held
* pin's current then changes by the leak alone, and a transient resolves it.
VHOLD ib_cp 0 {vclamp}

* SAVES
.save i(vhold)

* OPTIONS
* tight tolerances: the figure is 2 % of a 1.7 nA step
.option reltol=1e-6 abstol=1e-15 chgtol=1e-18 vntol=1e-9

* CONTROL
* Each step is read 19 us after the code changes (the rest of INTER, WARM_A and MBB_A),
* against the operating points at both codes. The figure is what is left of the step.
.control
alterparam rise = 1
alterparam vclamp = 0.8
reset
op
let i1 = i(vhold)
set i1 = $&i1
alterparam vclamp = 0.9
reset
op
let i2 = i(vhold)
let vp = 0.8 + 0.1 * $i1 / ($i1 - i2)
alterparam vclamp = $&vp
reset
tran 20n 26u 0 0.1u
meas tran up_from find i(vhold) at=4.5u
meas tran up_read find i(vhold) at=24u
set up_from = $&up_from
set up_read = $&up_read
alterparam settled = 1
reset
op
let up_to = i(vhold)
set up_to = $&up_to

alterparam rise = 0
alterparam settled = 0
alterparam vclamp = 0.8
reset
op
let i1 = i(vhold)
set i1 = $&i1
alterparam vclamp = 0.9
reset
op
let i2 = i(vhold)
let vp = 0.8 + 0.1 * $i1 / ($i1 - i2)
alterparam vclamp = $&vp
reset
tran 20n 26u 0 0.1u
meas tran down_from find i(vhold) at=4.5u
meas tran down_read find i(vhold) at=24u
set down_from = $&down_from
set down_read = $&down_read
alterparam settled = 1
reset
op
let down_to = i(vhold)
set down_to = $&down_to

let up_pct = 100 * ($up_read - $up_to) / ($up_to - $up_from)
let up_step_na = 1e9 * ($up_from - $up_to)
let down_pct = 100 * ($down_read - $down_to) / ($down_to - $down_from)
let down_step_na = 1e9 * ($down_to - $down_from)
let step_left_pct = abs(up_pct)
if abs(down_pct) > step_left_pct
  let step_left_pct = abs(down_pct)
end
echo "up_step_na = $&up_step_na"
echo "down_step_na = $&down_step_na"
echo "up_left_pct = $&up_pct"
echo "down_left_pct = $&down_pct"
echo "step_left_pct = $&step_left_pct"
.endc
.end
