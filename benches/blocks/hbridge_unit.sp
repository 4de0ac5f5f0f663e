hbridge_unit: development bench of the cascoded H-bridge output stage

* PARAMETERS
.param icode = 30u         $ Icp, code x 0.625 uA
.param rngv = 1.8          $ RANGE level
.param tsk2 = 2.5u         $ time E2's sink opens
.param vdrop = 2           $ E2 held at VDDH - vdrop in the DC cases
.param moffv = 0
.param rx = 1m             $ E2 to the DC source: 1 mOhm in the DC cases, 1 TOhm in transients
.param vhx = {vddh}

* SUPPLIES
VDDH vddh 0 {vhx}
VDD vdd 0 {vdd}
VSS vss 0 0

* COPIER OUTPUT
VSIN in_p in_s 0
IIN in_s 0 dc {icode} pwl(0 0 0.5u 0 0.52u {icode} 16.5u {icode} 16.52u 0)
RIN in_s 0 1G
Cin in_s 0 0.2p $ copier output cascode drain and wire

* BIAS
VSIB ibh_p ibh_s 0
IIBH ibh_s 0 15u
RIBH ibh_s 0 10Meg

* CONTROLS
VCD cd_s 0 dc 0 pwl(0 0 0.5u 0 0.51u 1.8 1.5u 1.8 1.51u 0 7.5u 0 7.51u 1.8 9.5u 1.8 9.51u 0 15.5u 0 15.51u 1.8 16.5u 1.8 16.51u 0)
VCE2 ce2_s 0 dc 1.8 pwl(0 0 1.5u 0 1.51u 1.8 7.5u 1.8 7.51u 0)
VCE1 ce1_s 0 dc 0 pwl(0 0 9.5u 0 9.51u 1.8 15.5u 1.8 15.51u 0)
VK2 k2_s 0 dc 0 pwl(0 1.8 {tsk2} 1.8 {tsk2+10n} 0 10.5u 0 10.51u 1.8)
VK1 k1_s 0 dc 1.8 pwl(0 1.8 10.5u 1.8 10.51u 0 16.5u 0 16.51u 1.8)
VRG rg_s 0 {rngv}
VMO mo_s 0 {moffv}
* PRE as at the end of REPLICATE, until the dump takes the current at 0.5 us
VPRE pre_s 0 dc 0 pwl(0 1.8 0.5u 1.8 0.51u 0)
R1 cd_s src_dump 1k
R2 ce2_s src_e2 1k
R3 ce1_s src_e1 1k
R4 k2_s snk_e2 1k
R5 k1_s snk_e1 1k
R6 rg_s range 1k
R7 mo_s moff 1k
R8 pre_s pre 1k

* DUT
XDUT in_p ibh_p src_e1 src_e2 src_dump snk_e1 snk_e2 range moff pre e1 e2 vdd vddh vss hbridge

* LOAD
* In the DC cases E2 sees a source instead.
VSL e2 l1 0
RL l1 l2 3.7k
CL l2 e1 240n
VE2 e2x 0 {vhx - vdrop}
RX e2 e2x {rx}

.save v(vddh) v(ibh_p) v(in_p) v(e1) v(e2) i(VSL) i(VE2) i(VSIN) i(VSIB) i(VDDH)

.control
set noaskquit
* output accuracy at VDDH - 2 V
alterparam icode = 30u
alterparam rngv = 1.8
reset
op
let i48 = i(VE2)
let vh0 = v(vddh)
let vd05 = vh0 - 0.5
let vd2 = vh0 - 2
set vhs = "$&vh0"
set vd05s = "$&vd05"
set vd2s = "$&vd2"

let r48 = i48 / i(VSIN)
let x = i48*1e6
echo "iout_c48_1m_ua = $&x"
let x = (i48/750e-6 - 1)*100
echo "err_c48_1m_pct = $&x"
echo "ratio_c48_1m = $&r48"
alterparam icode = 0.625u
reset
op
let i1 = i(VE2)
let x = i1*1e6
echo "iout_c1_1m_ua = $&x"
let x = (i1/15.625e-6 - 1)*100
echo "err_c1_1m_pct = $&x"
let x = i1 / i(VSIN)
echo "ratio_c1_1m = $&x"
alterparam icode = 39.375u
reset
op
let i63 = i(VE2)
let x = i63*1e6
echo "iout_c63_1m_ua = $&x"
let x = (i63/984.375e-6 - 1)*100
echo "err_c63_1m_pct = $&x"
alterparam rngv = 0
alterparam icode = 30u
reset
op
let i = i(VE2)
let x = i*1e6
echo "iout_c48_100u_ua = $&x"
let x = (i/75e-6 - 1)*100
echo "err_c48_100u_pct = $&x"
let x = i / i(VSIN)
echo "ratio_c48_100u = $&x"
alterparam icode = 0.625u
reset
op
let i = i(VE2)
let x = i*1e6
echo "iout_c1_100u_ua = $&x"
let x = (i/1.5625e-6 - 1)*100
echo "err_c1_100u_pct = $&x"
let x = i / i(VSIN)
echo "ratio_c1_100u = $&x"
let x = i(VSIB)*1e6
echo "iibh_ua = $&x"
let x = (-i(VDDH) - i(VSIN) - i(VSIB) - i(VE2))*1e6
echo "idd_h_static_ua = $&x"
* transients into the bench load
alterparam rx = 1T
alterparam rngv = 1.8
alterparam icode = 30u
alterparam tsk2 = 2.5u
reset
tran 5n 17.5u
meas tran ia find i(VSL) at=2.8u
meas tran ib find i(VSL) at=7.4u
let x = (ia - ib)/ib*100
echo "settle_swap_c48_pct = $&x"
meas tran ia2 find i(VSL) at=10.8u
meas tran ib2 find i(VSL) at=15.4u
let x = (ia2 - ib2)/ib2*100
echo "settle_swap_anodic_c48_pct = $&x"
let x = ib*1e6
echo "iload_cath_c48_ua = $&x"
let x = -ib2*1e6
echo "iload_anod_c48_ua = $&x"
meas tran vsk find v(e1) at=7.4u
let x = vsk/ib*984.375e-6*1000
echo "vsink_984ua_mv = $&x"
meas tran vm1 min v(e1)
meas tran vm2 min v(e2)
let x = vm1*1000
echo "vmin_e1_mv = $&x"
let x = vm2*1000
echo "vmin_e2_mv = $&x"
meas tran vcmax max v(ibh_p) from=1.4u to=3.5u
meas tran vcmin min v(ibh_p) from=1.4u to=3.5u
let x = (vcmax - vcmin)*1000
echo "vc_excursion_mv = $&x"
alterparam tsk2 = 1.0u
reset
tran 5n 7.5u
meas tran ia find i(VSL) at=1.8u
meas tran ib find i(VSL) at=7.4u
let x = (ia - ib)/ib*100
echo "settle_edge_c48_pct = $&x"
alterparam icode = 0.625u
reset
tran 5n 7.5u
meas tran ia find i(VSL) at=1.8u
meas tran ib find i(VSL) at=7.4u
let x = (ia - ib)/ib*100
echo "settle_edge_c1_pct = $&x"
alterparam rngv = 0
reset
tran 5n 7.5u
meas tran ia find i(VSL) at=1.8u
meas tran ib find i(VSL) at=7.4u
let x = (ia - ib)/ib*100
echo "settle_edge_c1r0_pct = $&x"
alterparam rx = 1m
* droop on a 4.5 V rail
alterparam vhx = 4.5
alterparam rngv = 1.8
alterparam icode = 30u
reset
dc VE2 2.5 3.8 0.05
let ie = i(VE2)
let x = (ie[0] - ie[26]) / ie[0] * 100
echo "droop_c48_pct = $&x"
alterparam icode = 39.375u
reset
dc VE2 2.5 3.8 0.05
let ie = i(VE2)
let x = (ie[0] - ie[26]) / ie[0] * 100
echo "droop_c63_pct = $&x"
let x = ie[26]*1e6
echo "iout_c63_1m_ua_at_0v7 = $&x"
* code 0, MOFF high, 70 C
alterparam vhx = $vhs
alterparam icode = 0
alterparam moffv = 1.8
alterparam vdrop = $vd05s
option temp=70
reset
op
let x = i(VE2)*1e9
echo "ileak_moff_05v_na = $&x"
alterparam vdrop = $vd2s
reset
op
let x = i(VE2)*1e9
echo "ileak_moff_2v_na = $&x"
option temp=27
.endc
.end
