.subckt hb_inv18 A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends hb_inv18

.subckt hb_nor2 A B Y VDD VSS
XP1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
XP2 Y B m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min L: logic
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min L: logic
.ends hb_nor2

.subckt hb_nor3 A B C Y VDD VSS
XP1 m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series triple
XP2 m2 B m1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP3 Y C m2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends hb_nor3

* VDD-ABSENT DETECTOR
* OFF is at VDDH until VDD passes about 1.2 V, and again once VDD falls below about 0.8 V.
* It forces every level shifter into IDLE's state, and OFFB turns the shifters' inputs off
* meanwhile, because the dump lines' inputs are high in IDLE and would fight the force from
* about 0.65 V of VDD. The long stack pulls X up with its gates on VDD, so it costs about
* 0.2 uA once VDD is up. XH holds X high until XD is well on.
.subckt hb_absent VDD OFF OFFB VDDH VSS
XU1 u1 VDD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight in series: 0.2 uA
XU2 u2 VDD u1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU3 u3 VDD u2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4 u4 VDD u3 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU5 u5 VDD u4 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU6 u6 VDD u5 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU7 u7 VDD u6 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8 X VDD u7 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH X XB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hysteresis
XD X VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 XB X VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 XB X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 OFF XB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten force gates
XN2 OFF XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 OFFB OFF VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten enable gates
XN3 OFFB OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hb_absent

* LEVEL SHIFTER
.subckt hb_ls A OUT OUTB EN VDD VDDH VSS
XI A AB VDD VSS hb_inv18
XN1 OUTB A ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide: 1.62 V Vgs, ss_cold
XN2 OUT AB ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE ns EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ inputs off without VDD
XP1 OUTB OUT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the NMOS wins
XP2 OUT OUTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hb_ls

* SLOW-FALL BUFFER
.subckt hb_bufsf A Y VDDH VSS
* A PMOS switch driven from here turns on late and off early, so the pass switch and the
* pull-up of one line never conduct together.
XP1 m A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage
XN1 m A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 Y m VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise
XN2 Y m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 ns fall outlasts skew
XC VSS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 90 fF, inverted throughout
.ends hb_bufsf

* LINE SWITCH
.subckt hb_sw A LINE SRCV OFF OFFB VDD VDDH VSS
XL A O OB OFFB VDD VDDH VSS hb_ls
XF O OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ line off without VDD
XBP OB PG VDDH VSS hb_bufsf
XBU O PU VDDH VSS hb_bufsf
XMP LINE PG SRCV VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 kOhm into 1 pF
XMU LINE PU VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ns to VDDH
.ends hb_sw

* SINK SWITCH
.subckt hb_sink A E OFF OFFB VDD VDDH VSS
XL A O OB OFFB VDD VDDH VSS hb_ls
XF OB OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sink closed without VDD
XP1 m O VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 m O VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 GK m VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 pF in 10 ns
XN2 GK m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS E GK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 60 mV at 984 uA
.ends hb_sink

* OUTPUT SEGMENTS
.subckt hb_seg GS CE1 CE2 CD E1 E2 VDDH VSS nu=1
* One instance is one mismatch draw of the group's whole area, the same spread as the sum of
* its units' draws. Segments 1..9 always switch together, so they are one group of nu = 9.
XM A GS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w={200*nu} l=2 nf={5*nu} ad={11.6*(5*nu+1)/2} as={11.6*(5*nu+1)/2} pd={80.58*(5*nu+1)/2} ps={80.58*(5*nu+1)/2} $ 80 um2 units: half the INL bow
XC1 E1 CE1 A VDDH sky130_fd_pr__pfet_g5v0d10v5 w={100*nu} l=1 nf={5*nu} ad={5.8*(5*nu+1)/2} as={5.8*(5*nu+1)/2} pd={40.58*(5*nu+1)/2} ps={40.58*(5*nu+1)/2} $ the input cascode's density
XC2 E2 CE2 A VDDH sky130_fd_pr__pfet_g5v0d10v5 w={100*nu} l=1 nf={5*nu} ad={5.8*(5*nu+1)/2} as={5.8*(5*nu+1)/2} pd={40.58*(5*nu+1)/2} ps={40.58*(5*nu+1)/2}
XCD VSS CD A VDDH sky130_fd_pr__pfet_g5v0d10v5 w={100*nu} l=1 nf={5*nu} ad={5.8*(5*nu+1)/2} as={5.8*(5*nu+1)/2} pd={40.58*(5*nu+1)/2} ps={40.58*(5*nu+1)/2} $ holds A at its phase voltage
.ends hb_seg

* RESERVOIR UNIT
.subckt hb_res P N
XC1 P N sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest plate
XC2 P N sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 P N sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 P N sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends hb_res

.subckt hbridge IN IBH SRC_E1 SRC_E2 SRC_DUMP SNK_E1 SNK_E2 RANGE MOFF PRE E1 E2 VDD VDDH VSS

* VDD-ABSENT DETECTOR
XABS VDD OFF OFFB VDDH VSS hb_absent
Cw_off OFF VSS 40f $ estimated wire load, ten shifters
Cw_offb OFFB VSS 40f $ estimated wire load, ten shifters

* CASCODE BIAS
XMB IBH IBH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VC at VDDH - 1.65 V
XR1 IBH VDDH hb_res $ under 50 mV a line
XR2 IBH VDDH hb_res
XR3 IBH VDDH hb_res
XR4 IBH VDDH hb_res

* MIRROR INPUT
XMI AI IN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=2 ad=17.4 as=17.4 pd=120.87 ps=120.87 $ 160 um2: INL bow
XCI IN IBH AI VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87 $ equal mirror Vds

* SEGMENT GATE LINES
* In IDLE (PRE and every SRC line low) the lines park at VDDH as they do at code 0, so the
* segments copy no precharge current into the dump and IDLE after a pulse is IDLE after reset.
XQT SRC_E1 SRC_E2 SRC_DUMP quiet VDD VSS hb_nor3
XIQ quiet active VDD VSS hb_inv18
* idle rises slowly, so the skew between PRE falling and SRC_DUMP rising at the end of
* REPLICATE cannot park the lines for a moment
XID1 idm PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak series pair: about 8 ns rise at tt
XID2 idle active idm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID3 idle PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XID4 idle active VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIDC VDD idle VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate on idle, inverted while it is low
XIN idle awake VDD VSS hb_inv18

* MOFF and RANGE differ between IDLE after reset and IDLE after a pulse, so in IDLE they reach
* only gates whose off devices leak alike in both states: a stack of two or a long L.
XLK1 lkm MOFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: little leak at ff_hot
XLK2 LINK idle lkm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK3 LINK MOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK4 LINK idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB1 RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ RANGEB high in IDLE
XRB2 RANGEB awake VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB3 RANGEB RANGE rbm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: little leak at ff_hot
XRB4 rbm awake VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP LINK PARK VDD VSS hb_inv18
XNR RANGEB PARK ENR VDD VSS hb_nor2
XSWA LINK GA IN OFF OFFB VDD VDDH VSS hb_sw
XSWR ENR GR IN OFF OFFB VDD VDDH VSS hb_sw
Cw_gr GR VDDH 20f $ estimated wire load
Cw_ga GA VDDH 5f $ estimated wire load

* MIRROR GATE PRECHARGE
* While PRE is high (PREPARE, REPLICATE and INTER) the gate is pulled to where XMI carries
* about 0.4 uA, just under code 1's current, so neither phase of a small code slews 7 pF from
* where IDLE or INTER left it on the code's own current. XPD pulls hard while the gate is high
* and stops where XMI and XPD carry equal currents.
XPB nbias IBH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I2 about 0.47 uA
XNB nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, 0.5 uA
XNS vclamp nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I2 through the replica
XRP vrep vrep VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one mirror unit
XFP vclamp vclamp vrep vrep sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ well on its source
XPD pdrain vclamp IN IN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ XMI settles at 0.7 I2
XPS pdrain PRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: little charge from IN
Cw_pre vclamp VSS 10f $ estimated wire load
Cw_prl PRE VSS 5f $ estimated wire load

* STEERING LINES
* Segment 0 and segments 1..9 have their own lines, so on the 100 uA range only segment 0's
* lines move, with a tenth of the charge into VC and of the Miller current into the electrode.
XSE1 SRC_E1 CE1A IBH OFF OFFB VDD VDDH VSS hb_sw
XSE2 SRC_E2 CE2A IBH OFF OFFB VDD VDDH VSS hb_sw
XSD DMP CDA IBH OFF OFFB VDD VDDH VSS hb_sw
XIE1 SRC_E1 SE1B VDD VSS hb_inv18
XIE2 SRC_E2 SE2B VDD VSS hb_inv18
XNE1 SE1B RANGEB SE1R VDD VSS hb_nor2
XNE2 SE2B RANGEB SE2R VDD VSS hb_nor2
* The dump line is on whenever no electrode line is, and segments 1..9 dump on the 100 uA
* range, so every segment's node A sits below VDDH in every state.
XNEL SRC_E1 SRC_E2 NOEL VDD VSS hb_nor2
XNDM SRC_DUMP NOEL DMPB VDD VSS hb_nor2
XIDM DMPB DMP VDD VSS hb_inv18
XNDR DMP RANGEB SDRB VDD VSS hb_nor2
XIDR SDRB SDR VDD VSS hb_inv18
XSE1R SE1R CE1R IBH OFF OFFB VDD VDDH VSS hb_sw
XSE2R SE2R CE2R IBH OFF OFFB VDD VDDH VSS hb_sw
XSDR SDR CDR IBH OFF OFFB VDD VDDH VSS hb_sw
Cw_ce1r CE1R VDDH 20f $ estimated wire load
Cw_ce2r CE2R VDDH 20f $ estimated wire load
Cw_cdr CDR VDDH 20f $ estimated wire load

* OUTPUT SEGMENTS
XS0 GA CE1A CE2A CDA E1 E2 VDDH VSS hb_seg nu=1
XS1 GR CE1R CE2R CDR E1 E2 VDDH VSS hb_seg nu=9
Cw_e1 E1 VSS 30f $ estimated wire load
Cw_e2 E2 VSS 30f $ estimated wire load

* SINK SWITCHES
XK1 SNK_E1 E1 OFF OFFB VDD VDDH VSS hb_sink
XK2 SNK_E2 E2 OFF OFFB VDD VDDH VSS hb_sink
.ends hbridge
