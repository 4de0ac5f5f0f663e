kulora offset: the balance comparator's input offset at the balance common mode

* SOURCES
VDDH vddh 0 {vddh}
VDD  vdd  0 {vdd}
IREF 0 iref dc 10u
RIREF iref 0 10meg

* BIAS
XBIAS iref ib_dac ib_cmp is_spl ib_cp ib_hb vdd vddh 0 bias
* other outputs into loads like their blocks
XLD1 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD2 is_spl is_spl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD3 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLD4 ib_hb ib_hb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUTS
VEN en_s 0 pwl(0 0 1u 0 1.005u {vdd})
REN en_s en 1k
* E1 a 3 mV/us triangle, E2 at VSS
VIN vin 0 pwl(0 -30m 5u -30m 25u 30m 45u -30m)
RIN vin e1 1k
RE2 e2 0 1k

* DUT
XCMP e1 e2 en out ib_cmp vdd 0 comparator
* LOAD
* the sequencer's input buffer
XLDO1 y1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLDO2 y1 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SAVES
.save v(vin) v(out)

* CONTROL
.control
set wr_singlescale
set wr_vecnames
tran 10n 46u
wrdata offset.txt v(vin) v(out)
.endc
.end
