dac_unit: bias + dac development bench (kulora)

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VDDH vddh 0 {vddh}

* REFERENCE
IREF 0 irefs 10u
RREF irefs 0 10Meg
VMREF irefs iref 0

* LOGIC INPUTS
* EN at 5 us; codes 63, 1, 31, 32, 63, 0
VEN en_s 0 PWL(0 0 5u 0 5.01u {vdd})
REN en_s en 1k
VD0 d0_s 0 PWL(0 {vdd} 19u {vdd} 23u {vdd} 23.01u 0 27u 0 27.01u {vdd} 39u {vdd} 39.01u 0)
VD1 d1_s 0 PWL(0 {vdd} 15u {vdd} 15.01u 0 19u 0 19.01u {vdd} 23u {vdd} 23.01u 0 27u 0 27.01u {vdd} 39u {vdd} 39.01u 0)
VD2 d2_s 0 PWL(0 {vdd} 15u {vdd} 15.01u 0 19u 0 19.01u {vdd} 23u {vdd} 23.01u 0 27u 0 27.01u {vdd} 39u {vdd} 39.01u 0)
VD3 d3_s 0 PWL(0 {vdd} 15u {vdd} 15.01u 0 19u 0 19.01u {vdd} 23u {vdd} 23.01u 0 27u 0 27.01u {vdd} 39u {vdd} 39.01u 0)
VD4 d4_s 0 PWL(0 {vdd} 15u {vdd} 15.01u 0 19u 0 19.01u {vdd} 23u {vdd} 23.01u 0 27u 0 27.01u {vdd} 39u {vdd} 39.01u 0)
VD5 d5_s 0 PWL(0 {vdd} 15u {vdd} 15.01u 0 23u 0 23.01u {vdd} 39u {vdd} 39.01u 0)
RD0 d0_s d0 1k
RD1 d1_s d1 1k
RD2 d2_s d2 1k
RD3 d3_s d3 1k
RD4 d4_s d4 1k
RD5 d5_s d5 1k

* DUT
XB iref ibd ibc iss ibcp ibh vdd vddh 0 bias
VMIB ibd ibd_d 0
XD ibd_d d0 d1 d2 d3 d4 d5 en out vddd 0 dac

* LOADS
* OUT at 0.9 V, then 0.5 V and VDD - 0.5 V
VOUT out 0 PWL(0 0.9 31u 0.9 31.5u 0.5 33u 0.5 33.5u {vdd-0.5} 35u {vdd-0.5} 35.5u 0.9)
* comparator IB, cut at 36 us
VMC ibc ibc_l 0
XLCS ibc_k cmpoff vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC ibc_l ibc_l ibc_k vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VCOFF cmpoff_s 0 PWL(0 0 36u 0 36.01u {vdd})
RCOFF cmpoff_s cmpoff 1k
* splitter IS
VMS iss iss_l 0
XLS iss_l iss_l 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copier IBC
VMP ibcp ibcp_l 0
XLP1 ibcp_l ibcp_l ibcp_m 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2 ibcp_m ibcp_m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* H-bridge IBH
VMH ibh_l ibh 0
XLH ibh_l ibh_l vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save i(VOUT) i(VDDD) i(VMIB) i(VMC) i(VMS) i(VMP) i(VMH) i(VMREF) v(xd.g) v(xd.vbc) v(xd.a5) v(xd.c5) v(xd.dump) v(ibd) v(ibh) v(ibcp) v(ibc) v(iss) v(iref) v(xb.no) v(xb.nr) v(xb.vcn) v(xb.nh) v(xb.gp)

.control
tran 10n 40u
meas tran ioff avg i(VDDD) from=4u to=5u
meas tran i63s avg i(VOUT) from=7.9u to=8u
meas tran i63f avg i(VOUT) from=5.9u to=6u
meas tran i63 avg i(VOUT) from=14u to=15u
meas tran i1 avg i(VOUT) from=18u to=19u
meas tran i31 avg i(VOUT) from=22u to=23u
meas tran i32 avg i(VOUT) from=26u to=27u
meas tran i63b avg i(VOUT) from=30u to=31u
meas tran i63lo avg i(VOUT) from=32u to=33u
meas tran i63hi avg i(VOUT) from=34u to=35u
meas tran i0 avg i(VOUT) from=39.5u to=40u
meas tran ibdac avg i(VMIB) from=14u to=15u
meas tran ibcmp avg i(VMC) from=14u to=15u
meas tran isspl avg i(VMS) from=14u to=15u
meas tran ibcp avg i(VMP) from=14u to=15u
meas tran ibhb avg i(VMH) from=14u to=15u
meas tran irefm avg i(VMREF) from=14u to=15u
meas tran ibdoff avg i(VMIB) from=37.5u to=39u
meas tran vpin avg v(iref) from=14u to=15u
meas tran vno avg v(xb.no) from=14u to=15u
meas tran vnr avg v(xb.nr) from=14u to=15u
meas tran vcn avg v(xb.vcn) from=14u to=15u
meas tran vnh avg v(xb.nh) from=14u to=15u
meas tran vg avg v(xd.g) from=14u to=15u
meas tran vbc avg v(xd.vbc) from=14u to=15u
meas tran va5 avg v(xd.a5) from=14u to=15u
meas tran vdump avg v(xd.dump) from=26u to=27u
let lsb = i63/63
let i_code1 = i1*1e6
let i_code31 = i31*1e6
let i_code32 = i32*1e6
let i_code63 = i63*1e6
let lsb_ua = lsb*1e6
let dnl_31_32 = (i32-i31)/lsb - 1
let settle_lsb = abs(i63s-i63)/lsb
let settle_1us_lsb = abs(i63f-i63)/lsb
let comp_lo_lsb = (i63lo-i63b)/lsb
let comp_hi_lsb = (i63hi-i63b)/lsb
let i_code0_na = i0*1e9
let idd_off_na = -ioff*1e9
let ib_dac = -ibdac*1e6
let ib_cmp = -ibcmp*1e6
let is_spl = isspl*1e6
let ib_cp = ibcp*1e6
let ib_hb = ibhb*1e6
let iref_ua = irefm*1e6
let ib_dac_cmpoff = -ibdoff*1e6
echo "i_code1 = $&i_code1"
echo "i_code31 = $&i_code31"
echo "i_code32 = $&i_code32"
echo "i_code63 = $&i_code63"
echo "lsb_ua = $&lsb_ua"
echo "dnl_31_32 = $&dnl_31_32"
echo "settle_lsb = $&settle_lsb"
echo "settle_1us_lsb = $&settle_1us_lsb"
echo "comp_lo_lsb = $&comp_lo_lsb"
echo "comp_hi_lsb = $&comp_hi_lsb"
echo "i_code0_na = $&i_code0_na"
echo "idd_off_na = $&idd_off_na"
echo "ib_dac = $&ib_dac"
echo "ib_cmp = $&ib_cmp"
echo "is_spl = $&is_spl"
echo "ib_cp = $&ib_cp"
echo "ib_hb = $&ib_hb"
echo "iref_ua = $&iref_ua"
echo "ib_dac_cmpoff = $&ib_dac_cmpoff"
echo "v_iref = $&vpin"
echo "v_bias_no = $&vno"
echo "v_bias_nr = $&vnr"
echo "v_bias_vcn = $&vcn"
echo "v_bias_nh = $&vnh"
echo "v_g = $&vg"
echo "v_vbc = $&vbc"
echo "v_a5 = $&va5"
echo "v_dump = $&vdump"
.endc
.end
