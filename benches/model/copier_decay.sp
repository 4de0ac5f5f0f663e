model: the copier's held current and its decay under the leak, code @CODE@, DECAY @DECAY@
.include @HEADER@
.include @NETLIST@
.option @OPTIONS@

* SUPPLIES AND REFERENCE
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
IREF 0 iref dc 10u
RIREF iref 0 10meg
VHI hi_s 0 {vdd}
VLO lo_s 0 0

* SEQUENCE
* The sequencer's steps for one cathodic phase: DAC on at 1 us, replication from 3 to 19 us,
* MA and MC hold from 19 us with the DAC on into the park for one cycle, leak from 21 us.
* Then an interphase and the anodic phase: DAC on at 222 us, replication from 224 to 240 us,
* MB and MC hold from 240 us, leak from 242 us. PRE is high from 1 to 19 us and from 222 to
* 240 us. A run that ends at 222 us has the cathodic
* phase alone.
* Edges are 2 ns behind 1 kOhm, as from the top cell's bridges and buffers. With 10 ns edges the
* diode switches still conducted when the end of replication kicked IN, and the held current
* came out 1.6 % high at ff_hot.
VEN en_s 0 pwl(0 0 1u 0 1.002u {vdd} 20u {vdd} 20.002u 0 222u 0 222.002u {vdd} 241u {vdd} 241.002u 0)
VCODE code_s 0 pwl(0 0 3u 0 3.002u {vdd} 20u {vdd} 20.002u 0 224u 0 224.002u {vdd} 241u {vdd} 241.002u 0)
VREP rep_s 0 pwl(0 0 3u 0 3.002u {vdd} 19u {vdd} 19.002u 0 224u 0 224.002u {vdd} 240u {vdd} 240.002u 0)
VHA ha_s 0 pwl(0 0 19u 0 19.002u {vdd} 222u {vdd} 222.002u 0)
VHB hb_s 0 pwl(0 0 240u 0 240.002u {vdd})
VHC hc_s 0 pwl(0 0 19u 0 19.002u {vdd} 222u {vdd} 222.002u 0 240u 0 240.002u {vdd})
VLEAK leak_s 0 pwl(0 0 21u 0 21.002u {vdd} 222u {vdd} 222.002u 0)
VLEAKB leakb_s 0 pwl(0 0 242u 0 242.002u {vdd})
VPRE pre_s 0 pwl(0 0 1u 0 1.002u {vdd} 19u {vdd} 19.002u 0 222u 0 222.002u {vdd} 240u {vdd} 240.002u 0)
REN en_s dac_en 1k
@CODE_PINS@
RREP rep_s rep 1k
RAON ha_s a_on 1k
RCON hc_s c_on 1k
RBON hb_s b_on 1k
RLKA leak_s leak_a 1k
RLKB leakb_s leak_b 1k
RZERO lo_s zero 1k
@REGION_PINS@
@DECAY_PINS@

* BLOCKS
XBIAS iref ib_dac ib_cmp is_spl ib_cp ib_hb vdd vddh 0 bias
XDAC ib_dac dac_d0 dac_d1 dac_d2 dac_d3 dac_d4 dac_d5 dac_en idac vdd 0 dac
XCP idac idac icp rep a_on b_on c_on leak_a leak_b zero reg0 reg1 reg2 reg3 reg4
+ dec0 dec1 dec2 dec3 is_spl ib_cp vdd 0 copier
VICP icp_h icp 0
XHB icp_h ib_hb src_e1 src_e2 src_dump snk_e1 snk_e2 rng zero pre e1 e2 vdd vddh 0 hbridge

* the H-bridge runs into its dump with both sinks closed, and its gate is precharged from the
* DAC's start to the end of replication; the comparator's bias branch is off
RSD hi_s src_dump 1k
RPRE pre_s pre 1k
RSE1 lo_s src_e1 1k
RSE2 lo_s src_e2 1k
RKE1 hi_s snk_e1 1k
RKE2 hi_s snk_e2 1k
RRG hi_s rng 1k
RCMP vdd ib_cmp 1G

* WIRE LOADS
Cw_idac idac 0 30f
Cw_icp icp 0 30f
Cw_e1 e1 0 200f
Cw_e2 e2 0 200f

.save i(vicp) v(xcp.ga) v(xcp.gb)
.control
set wr_singlescale
set wr_vecnames
tran 50n @END@ 0 0.5u
wrdata @TABLE@ i(vicp) v(xcp.ga) v(xcp.gb)
.endc
.end
