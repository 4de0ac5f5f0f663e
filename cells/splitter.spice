* splitter: programmable sub-nanoamp leak for the copier's decay (kulora)
*
* A MOS R-2R current splitter (after the thesis "Design of integrated neural/muscular
* stimulators", section 3.2.2, Fig. 3.8): every transistor shares one gate, so the channel
* current of each one is f(VG,Vs) - f(VG,Vd) and the ladder divides its input current in exact
* ratios of the unit geometry, in weak or strong inversion alike. Thirteen halving stages bring
* IS = 1 uA down to IS/1024 .. IS/8192; the four smallest shunt arms are steered by DECAY[3:0]
* to LEAK or to a dump at VDD, so that
*     I(LEAK) = DECAY x IS/8192 = DECAY x 0.122 nA   (0.122 .. 1.83 nA)
* Every arm ends on a saturated drain (LEAK 0.5..1.3 V, dump VDD), so the ratio does not depend
* on where LEAK sits.
*
* Ports (in order):
*   IS      in   1.8 V   1 uA sourced in by the bias block; the pin sits at the ladder gate, ~0.6..0.9 V
*   DECAY0..DECAY3  in  1.8 V logic   leak setting, LSB first; 0 = no leak
*   LEAK    out  1.8 V   sinks DECAY x IS/8192 from a node at 0.5..1.3 V (the storage gate)
*   VDD VSS supply 1.8 V, 0
*
* Budget lines (architecture: copier/splitter): I_leak = DECAY x about 0.125 nA (0.125..1.9 nA);
* tau' = C Vov / I_leak reaches 888 us at code 48 near mid-range DECAY at every corner;
* splitter power 5 uW (here 2 x IS from VDD, about 3.6 uW).

.subckt splitter IS DECAY0 DECAY1 DECAY2 DECAY3 LEAK VDD VSS
* ladder: unit U = nfet_01v8 w=1 l=4 (4 um2: sigma Vt about 2.5 mV, ~7 % of a branch in weak inversion);
* series arm R = one U, shunt arm 2R = two U in series, every gate on the IS pin. Node n1 is VSS.
* the diode arm at n1 carries IS and sets the gate voltage; the rest of the ladder carries another IS.
XD1a IS IS h1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode arm, upper U: drain = gate, always saturated
XD1b h1 IS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode arm, lower U
XR1 n2 IS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n1-n2
XR2 n3 IS n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n2-n3
XR3 n4 IS n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n3-n4
XR4 n5 IS n4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n4-n5
XR5 n6 IS n5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n5-n6
XR6 n7 IS n6 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n6-n7
XR7 n8 IS n7 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n7-n8
XR8 n9 IS n8 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n8-n9
XR9 n10 IS n9 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n9-n10
XR10 n11 IS n10 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n10-n11
XR11 n12 IS n11 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n11-n12
XR12 n13 IS n12 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n12-n13
XR13 n14 IS n13 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series arm n13-n14
XS2a VDD IS s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n2, dump: IS/2
XS2b s2 IS n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3a VDD IS s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n3, dump: IS/4
XS3b s3 IS n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4a VDD IS s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n4, dump: IS/8
XS4b s4 IS n4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5a VDD IS s5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n5, dump: IS/16
XS5b s5 IS n5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6a VDD IS s6 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n6, dump: IS/32
XS6b s6 IS n6 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7a VDD IS s7 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n7, dump: IS/64
XS7b s7 IS n7 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8a VDD IS s8 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n8, dump: IS/128
XS8b s8 IS n8 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS9a VDD IS s9 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n9, dump: IS/256
XS9b s9 IS n9 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS10a VDD IS s10 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n10, dump: IS/512
XS10b s10 IS n10 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS11a t11 IS s11 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n11, bit 3: IS/1024
XS11b s11 IS n11 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS12a t12 IS s12 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n12, bit 2: IS/2048
XS12b s12 IS n12 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS13a t13 IS s13 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n13, bit 1: IS/4096
XS13b s13 IS n13 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS14a t14 IS s14 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt arm at n14, bit 0: IS/8192
XS14b s14 IS n14 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTa VDD IS s15 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ termination 2R at n14 (IS/8192, dumped)
XTb s15 IS n14 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit steering: each arm's drain goes to LEAK (bit high) or to the VDD dump (bit low).
* The switches sit in the drain, where they carry <= 1 nA and only need to keep the arm saturated;
* l=0.5 keeps their own off-current far below an LSB (their Vgs is negative when off: both ends
* sit above 0.5 V).
XI0 DECAY0 d0b VDD VSS splitter_inv
XI1 DECAY1 d1b VDD VSS splitter_inv
XI2 DECAY2 d2b VDD VSS splitter_inv
XI3 DECAY3 d3b VDD VSS splitter_inv
XL0 t14 DECAY0 LEAK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0 to LEAK: min W, tiny current
XK0 t14 d0b VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0 to dump
XL1 t13 DECAY1 LEAK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 1 to LEAK
XK1 t13 d1b VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 1 to dump
XL2 t12 DECAY2 LEAK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2 to LEAK
XK2 t12 d2b VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2 to dump
XL3 t11 DECAY3 LEAK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3 to LEAK
XK3 t11 d3b VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3 to dump
.ends splitter

* 1.8 V inverter for the DECAY complements (minimum devices: static bits)
.subckt splitter_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N for mobility
.ends splitter_inv
