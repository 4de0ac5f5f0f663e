model: the output mirror's ratio and compliance on the 1 mA range, source to E2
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

* the copier's held current, as a bench source with the copier's output capacitance
VICP icp_h icp_s 0
IICP icp_s 0 @ICP@
RICP icp_s 0 1G
CICP icp_s 0 0.2p

* BLOCKS
XBIAS iref ib_dac ib_cmp is_spl ib_cp ib_hb vdd vddh 0 bias
XHB icp_h ib_hb src_e1 src_e2 src_dump snk_e1 snk_e2 rng zero pre e1 e2 vdd vddh 0 hbridge
RSD lo_s src_dump 1k
RPRE lo_s pre 1k
RSE1 lo_s src_e1 1k
RSE2 hi_s src_e2 1k
RKE1 hi_s snk_e1 1k
RKE2 lo_s snk_e2 1k
RRG hi_s rng 1k
RZ lo_s zero 1k
RDAC ib_dac vdd 1G
RCMP ib_cmp vdd 1G
RSPL is_spl 0 1G
RCP ib_cp 0 1G

* E2 held at the swept voltage
VE2 e2 0 0

.control
set wr_singlescale
set wr_vecnames
op
let top = v(vddh)
let start = top - 2.5
let stop = top - 0.025
set start = $&start
set stop = $&stop
dc VE2 $start $stop 0.05
let headroom = v(vddh) - v(e2)
let iout = i(ve2)
let iin = i(vicp)
wrdata hbridge_compliance.txt headroom iout iin
.endc
.end
