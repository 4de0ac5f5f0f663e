comparator_unit: development bench of the balance comparator

* PARAMETERS
.param vlo = -10m   $ E1 before the step
.param vhi = 2m     $ E1 after the step
.param tri = 1      $ 1: triangle on E1, 0: step

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* BIAS
* the bias block's 5 uA sink
VDDB vddb 0 {vdd}
IIB vddb nb 5u
RIB vddb nb 10Meg
XBN1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 ib nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
* E1 a triangle or a step
RE2 e2 0 1k
VE1T e1t 0 pwl(0 0 4u {-30m*tri} 64u {30m*tri} 124u {-30m*tri})
VE1S e1x e1t pwl(0 {vlo*(1-tri)} 10u {vlo*(1-tri)} 10.01u {vhi*(1-tri)})
RE1 e1x e1 1k
* EN at 1 us
VEN en_s 0 pwl(0 0 1u 0 1.01u {vdd})
REN en_s en 1k

* DUT
XDUT e1 e2 en out ib vdd vss comparator

* LOAD
* The inverter's own supply keeps it out of the idd figures.
VDDL vddl 0 {vdd}
XLP outb out vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN outb out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SAVES
.save v(e1) v(e2) v(out) i(VDD)

* CONTROL
.control
set noaskquit
tran 20n 124u
meas tran idoff avg i(VDD) from=0.2u to=0.9u
meas tran idon avg i(VDD) from=20u to=30u

meas tran tu when v(out)=0.9 rise=1 from=4u
meas tran td when v(out)=0.9 fall=1 from=64u
meas tran e1u find v(e1) at=tu
meas tran e2u find v(e2) at=tu
meas tran e1d find v(e1) at=td
meas tran e2d find v(e2) at=td
let up = (e1u - e2u)*1000
let dn = (e1d - e2d)*1000
let off = (up + dn)/2
let hy = up - dn
let x = -idoff*1e9
echo "idd_off_na = $&x"
let x = -idon*1e6
echo "idd_on_ua = $&x"
echo "trip_up_mv = $&up"
echo "trip_dn_mv = $&dn"
echo "offset_mv = $&off"
echo "hyst_mv = $&hy"
let lo = off/1000 - 10m
let hi = off/1000 + 2m
set los = "$&lo"
set his = "$&hi"
alterparam tri = 0
alterparam vlo = $los
alterparam vhi = $his
reset
tran 5n 14u
meas tran tr when v(out)=0.9 rise=1 from=10u
let x = (tr - 10.005u)*1e9
echo "delay_2mv_ns = $&x"
.endc
.end
