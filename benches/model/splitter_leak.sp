model: the splitter's leak at every DECAY code, drawn from the park at IBC
.include @HEADER@
.include @NETLIST@
.option @OPTIONS@

* SUPPLIES AND REFERENCE
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IREF 0 iref dc 10u
RIREF iref 0 10meg
VHI hi_s 0 {vdd}
VLO lo_s 0 0

* DECAY, altered between operating points
VK0 k0_s 0 0
VK1 k1_s 0 0
VK2 k2_s 0 0
VK3 k3_s 0 0
RK0 k0_s dec0 1k
RK1 k1_s dec1 1k
RK2 k2_s dec2 1k
RK3 k3_s dec3 1k

* The copier holds with both leak switches open, so the leak is drawn from IBC through the
* park. With both closed the park opens, the leak goes to the storage gates, and the held
* pin's current is the baseline without any leak.
VLK lk_s 0 0
RREP lo_s rep 1k
RAON lo_s a_on 1k
RBON lo_s b_on 1k
RCON lo_s c_on 1k
RLKA lk_s leak_a 1k
RLKB lk_s leak_b 1k
RZERO lo_s zero 1k
RG4 hi_s reg4 1k
RG3 lo_s reg3 1k
RG2 lo_s reg2 1k
RG1 lo_s reg1 1k
RG0 lo_s reg0 1k

* BLOCKS
XBIAS iref ib_dac ib_cmp is_spl ib_cp ib_hb vdd vddh 0 bias
XCP idac idac icp rep a_on b_on c_on leak_a leak_b zero reg0 reg1 reg2 reg3 reg4
+ dec0 dec1 dec2 dec3 is_spl ib_cp vdd 0 copier
RDAC ib_dac vdd 1G
RCMP ib_cmp vdd 1G
RHB vddh ib_hb 1G
RICP vdd icp 1G
Cw_idac idac 0 30f

* IBC held where the bias left it: the held pin's current changes by the leak alone
VHOLD hold 0 0
RHOLD hold ib_cp 1T

.control
op
let vp = v(ib_cp)
let vpm = vp*1000
echo "vpark_mv = $&vpm"
alter VHOLD dc = $&vp
alter RHOLD = 1m
let vv = v(vdd)
set vdd = $&vv
alter VLK dc = $vdd
op
let base = i(vhold)
set base = $&base
alter VLK dc = 0
op
let leak = ($base - i(vhold))*1e9
echo "leak_na_0 = $&leak"
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $vdd*($n - 2*floor($n/2))
  let b1 = $vdd*(floor($n/2) - 2*floor($n/4))
  let b2 = $vdd*(floor($n/4) - 2*floor($n/8))
  let b3 = $vdd*(floor($n/8) - 2*floor($n/16))
  alter VK0 dc = $&b0
  alter VK1 dc = $&b1
  alter VK2 dc = $&b2
  alter VK3 dc = $&b3
  op
  let leak = ($base - i(vhold))*1e9
  echo "leak_na_$n = $&leak"
end
.endc
.end
