hbridge_absent: development bench of the H-bridge's VDD-absent detector and parked state

* SUPPLIES
* VDDH ramps first; VDD comes up 20 us later and goes again at 100 us.
VDDH vddh 0 pwl(0 0 1u 0 21u {vddh})
VDD vdd 0 pwl(0 0 40u 0 60u {vdd} 100u {vdd} 140u 0)
VSS vss 0 0

* COPIER OUTPUT AND BIAS
* IDLE: no current into IN; the bias block's 15 uA into IBH follows VDD.
VSIN in_p in_s 0
IIN in_s 0 0
RIN in_s 0 1G
Cin in_s 0 0.2p $ copier output cascode drain and wire
VSIB ibh_p ibh_s 0
IIBH ibh_s 0 pwl(0 0 40u 0 60u 15u 100u 15u 140u 0)
RIBH ibh_s 0 10Meg

* CONTROLS
* IDLE's levels behind 1 kOhm, high ones from VDD itself
R1 vss src_dump 1k
R2 vss src_e2 1k
R3 vss src_e1 1k
R4 vdd snk_e2 1k
R5 vdd snk_e1 1k
R6 vdd range 1k
R7 vdd moff 1k
R8 vss pre 1k

* DUT
XDUT in_p ibh_p src_e1 src_e2 src_dump snk_e1 snk_e2 range moff pre e1 e2 vdd vddh vss hbridge

* LOAD
RL e2 l2 3.7k
CL l2 e1 240n

.save v(vdd) v(e1) v(e2) i(VDDH) i(VSIB) v(xdut.off) v(xdut.ga) v(xdut.gr) v(xdut.ce1a) v(xdut.ce2r)
+ v(xdut.xk1.gk) v(xdut.xk2.gk)

.control
tran 50n 150u 0 0.2u uic

* VDDH CURRENT
let ihx = -i(VDDH) - i(VSIB)
meas tran ioff avg ihx from=25u to=40u
meas tran ion avg ihx from=80u to=100u
let ioff_na = 1e9 * ioff
let ion_ua = 1e6 * ion
echo "ioff_na = $&ioff_na"
echo "ion_ua = $&ion_ua"

* THRESHOLDS
meas tran trel when v(xdut.off)=2 fall=1
meas tran release_v find v(vdd) at=trel
meas tran tset when v(xdut.off)=2 rise=1 td=100u
meas tran assert_v find v(vdd) at=tset

* PARKED LINES AFTER VDD HAS GONE
* every gate line at VDDH, and both sinks' gates at VDDH
meas tran park_ga find v(xdut.ga) at=148u
meas tran park_gr find v(xdut.gr) at=148u
meas tran park_ce1a find v(xdut.ce1a) at=148u
meas tran park_ce2r find v(xdut.ce2r) at=148u
meas tran park_gk1 find v(xdut.xk1.gk) at=148u
meas tran park_gk2 find v(xdut.xk2.gk) at=148u
meas tran e1_end find v(e1) at=148u
meas tran e2_end find v(e2) at=148u
.endc
.end
