.include splitter.spice

.subckt copier IN INS OUT REP A_ON B_ON C_ON LEAK_A LEAK_B ZERO REG0 REG1 REG2 REG3 REG4
+ DECAY0 DECAY1 DECAY2 DECAY3 IS IBC VDD VSS

* CONTROL LOGIC
* s1 lags s2 by four slow inverters, so the storage gates are released before the drains move.
XNOR1 REP ZERO s2b VDD VSS copier_nor2
XIS2 s2b s2 VDD VSS copier_inv wn=1.68 wp=3.36 $ 4x: opens before s2b kicks IN
XID1 REP r1 VDD VSS copier_invd
XID2 r1 r2 VDD VSS copier_invd
XID3 r2 r3 VDD VSS copier_invd
XID4 r3 s1 VDD VSS copier_invd
XIS1 s1 s1b VDD VSS copier_inv
XIA A_ON aonb VDD VSS copier_inv
XIB B_ON bonb VDD VSS copier_inv
XIC C_ON conb VDD VSS copier_inv
XILA LEAK_A lab VDD VSS copier_inv
XILB LEAK_B lbb VDD VSS copier_inv
XNOR2 LEAK_A LEAK_B lpk VDD VSS copier_nor2
XILP lpk lpkb VDD VSS copier_inv
* dump enables, active low
XNAB A_ON B_ON nab VDD VSS copier_nor2
XNAC A_ON C_ON nac VDD VSS copier_nor2
XNBC B_ON C_ON nbc VDD VSS copier_nor2
XNDA A_ON nbc dma VDD VSS copier_nor2
XNDB B_ON nac dmb VDD VSS copier_nor2
XNDC C_ON nab dmc VDD VSS copier_nor2
XIDA dma dmab VDD VSS copier_inv
XIDB dmb dmbb VDD VSS copier_inv
XIDC dmc dmcb VDD VSS copier_inv
XIR0 REG0 reg0b VDD VSS copier_inv
XIR1 REG1 reg1b VDD VSS copier_inv
XIR2 REG2 reg2b VDD VSS copier_inv
XIR3 REG3 reg3b VDD VSS copier_inv
XIR4 REG4 reg4b VDD VSS copier_inv

* BIAS REPLICAS
XBR IBC IBC VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=8 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sits where a storage gate sits
XBM pb IBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ half of XBR
XP0 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion: small vdsat
XP1 vb5 pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.12 V Vds at ss_cold
XP2 vcas pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 pk pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IN park keeper
* A wide-swing replica sets VCAS: XDR's gate is VCAS too, so D tracks the memory overdrive.
XCR vcas vcas dr VSS sky130_fd_pr__nfet_01v8 w=0.64 l=2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W/L 0.32: mid-region cascode density
XDR dr vcas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, 0.42 V
* XYR puts the 5 V replica's source at about 0.62 V, D plus a cascode vdsat and margin.
XHR vb5 vb5 yr VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4x output cascode density: cascodes saturated
XYR yr vcas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode: tracks D
* reservoirs
XCV1 VSS vcas VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.5 pF
XCV2 VSS vb5 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 20 pF: dip under 20 mV
XCV3 VSS vb5 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58

* IN PARK AND ZERO
XPD pk pk VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 59 uA stays under 1.0 V
XTPK IN pk s1b s1 VDD VSS copier_tg wn=2 wp=4 l=0.15 $ closed outside replication
XZ IN ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code 0: every G low

* REGION CASCODE GATES
XTR0 vcas vc0 REG0 reg0b VDD VSS copier_tg wn=0.42 wp=0.42 l=0.15 $ static
XTR1 vcas vc1 REG1 reg1b VDD VSS copier_tg wn=0.42 wp=0.42 l=0.15
XTR2 vcas vc2 REG2 reg2b VDD VSS copier_tg wn=0.42 wp=0.42 l=0.15
XTR3 vcas vc3 REG3 reg3b VDD VSS copier_tg wn=0.42 wp=0.42 l=0.15
XTR4 vcas vc4 REG4 reg4b VDD VSS copier_tg wn=0.42 wp=0.42 l=0.15
XGR0 vc0 reg0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unselected cascodes off
XGR1 vc1 reg1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR2 vc2 reg2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR3 vc3 reg3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR4 vc4 reg4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD CASCODE GATES
* A hold gate opens only once s2 is low. REP falls on the same clock edge as A_ON or B_ON rises,
* and a cascode gate that moves while the diode switches still conduct kicks Y, IN and G. With
* ZERO high the hold gates stay off, which arrays with their gates at VSS do not notice.
XNHA aonb s2 aen VDD VSS copier_nor2
XNHB bonb s2 ben VDD VSS copier_nor2
XNHC conb s2 cen VDD VSS copier_nor2
XIHA aen aenb VDD VSS copier_inv
XIHB ben benb VDD VSS copier_inv
XIHC cen cenb VDD VSS copier_inv
XTHA vb5 vha aen aenb VDD VSS copier_tg wn=0.84 wp=0.84 l=0.15 $ 0.1 pF within 1 us
XTHB vb5 vhb ben benb VDD VSS copier_tg wn=0.84 wp=0.84 l=0.15
XTHC vb5 vhc cen cenb VDD VSS copier_tg wn=0.84 wp=0.84 l=0.15
XGHA vha aenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ array off
XGHB vhb benb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGHC vhc cenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ARRAYS
XAA IN INS ga ya vc0 vc1 vc2 vc3 vc4 s1 s1b s2 s2b VDD VSS copier_array
XAB IN INS gb yb vc0 vc1 vc2 vc3 vc4 s1 s1b s2 s2b VDD VSS copier_array
XAC IN INS gc yc vc0 vc1 vc2 vc3 vc4 s1 s1b s2 s2b VDD VSS copier_array

* STORAGE
* MIM, because a thin-oxide MOS capacitor draws up to 7 pA from its gate.
XC1 ga VSS sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ 2.25 pF with the gates
XC2 gb VSS sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XC3 gc VSS sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ equal storage and injection

* OUTPUT CASCODES
XHA OUT vha ya VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide, so VB5 fits
XHB OUT vhb yb VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XHC OUT vhc yc VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* DUMP CASCODES
* An array that does not drive keeps Y, and so its memory drain, at the hold voltage. The
* switch sits in the drain, so no gate charge is drawn from VB5 at a handover.
XDA nda vb5 ya VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XDB ndb vb5 yb VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XDC ndc vb5 yc VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSA nda dmab VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.35: no ff_hot leak
XSB ndb dmbb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC ndc dmcb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEAK
XSPL IS DECAY0 DECAY1 DECAY2 DECAY3 lk VDD VSS splitter
XTLA lk ga LEAK_A lab VDD VSS copier_tg wn=0.42 wp=0.42 l=0.5 $ L 0.5: off under 0.12 nA
XTLB lk gb LEAK_B lbb VDD VSS copier_tg wn=0.42 wp=0.42 l=0.5
XTLP lk IBC lpk lpkb VDD VSS copier_tg wn=0.42 wp=0.42 l=0.5 $ park near GA and GB
.ends copier

.subckt copier_array IN INS G Y VC0 VC1 VC2 VC3 VC4 S1 S1B S2 S2B VDD VSS

* MEMORY
XM0 d0 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ REG0, 0.31 to 0.63 uA
XM1A d1 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ REG1: halves drawn apart
XM1B d1 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2A d2 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.845 l=8 ad=0.24505 as=0.24505 pd=2.27 ps=2.27 $ REG2, 1.88 to 3.75 uA
XM2B d2 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.845 l=8 ad=0.24505 as=0.24505 pd=2.27 ps=2.27
XM3A d3 G VSS VSS sky130_fd_pr__nfet_01v8 w=1.78 l=8 ad=0.5162 as=0.5162 pd=4.14 ps=4.14 $ REG3, 4.06 to 8.75 uA
XM3B d3 G VSS VSS sky130_fd_pr__nfet_01v8 w=1.78 l=8 ad=0.5162 as=0.5162 pd=4.14 ps=4.14
XM4A d4 G VSS VSS sky130_fd_pr__nfet_01v8 w=3.685 l=8 ad=1.06865 as=1.06865 pd=7.95 ps=7.95 $ REG4: 59 um2 for matching
XM4B d4 G VSS VSS sky130_fd_pr__nfet_01v8 w=3.685 l=8 ad=1.06865 as=1.06865 pd=7.95 ps=7.95

* CASCODES
XK0 Y VC0 d0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4x memory W/L: equal D
XK1 Y VC1 d1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2 Y VC2 d2 VSS sky130_fd_pr__nfet_01v8 w=1.69 l=2 ad=0.4901 as=0.4901 pd=3.96 ps=3.96
XK3 Y VC3 d3 VSS sky130_fd_pr__nfet_01v8 w=3.56 l=2 ad=1.0324 as=1.0324 pd=7.7 ps=7.7
XK4 Y VC4 d4 VSS sky130_fd_pr__nfet_01v8 w=7.37 l=2 ad=2.1373 as=2.1373 pd=15.32 ps=15.32

* REPLICATION SWITCHES
XT1 IN Y S1 S1B VDD VSS copier_tg wn=2 wp=4 l=0.15 $ tens of mV at 20 uA
XT2 INS G S2 S2B VDD VSS copier_tgl wn=0.84 wp=0.84 l=0.35 $ low Vt: 1 MOhm otherwise, ss_cold
XT2D G G S2B S2 VDD VSS copier_tgl wn=0.42 wp=0.42 l=0.35 $ half-size dummy
.ends copier_array

.subckt copier_tg X Y EN ENB VDD VSS wn=0.42 wp=0.42 l=0.15
XN X EN Y VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP X ENB Y VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends copier_tg

.subckt copier_tgl X Y EN ENB VDD VSS wn=0.42 wp=0.42 l=0.35
XN X EN Y VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP X ENB Y VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends copier_tgl

.subckt copier_inv A Y VDD VSS wn=0.42 wp=0.84
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends copier_inv

.subckt copier_invd A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: 0.3 ns
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends copier_invd

.subckt copier_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA m A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series: 4x N
XPB Y B m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends copier_nor2
