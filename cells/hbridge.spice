* hbridge: cascoded 5 V H-bridge output stage of the kulora channel.
*
* A PMOS mirror on VDDH copies the copier's current Icp (sunk from IN) into one or ten equal output
* segments (1:2.5 or 1:25). Each segment's drain node has three PMOS cascodes: to E2 (cathodic), to
* E1 (anodic) and to a dump at VSS. The cascode whose gate line sits at VC carries the segment's
* current; a cascode whose line is at VDDH is off, so the off cascodes are the steering switches.
* Input and output cascodes share VC and one current density, so the mirror's input and output
* devices see the same Vds at every code: the ratio holds over the codes (linearity) and the mirror
* needs no amplifier. Two 5 V NMOS switches tie an electrode to VSS. Every control is 1.8 V logic,
* shifted to VDDH inside by cross-coupled level shifters (no static current).
*
* Ports (in order):
*   IN       in   5 V    mirror input: cascoded PMOS diode from VDDH; the copier sinks Icp
*                        (0.625..39.4 uA; 30 uA at code 48). V(IN) = VDDH - 1.0..1.2 V.
*   IBH      in   5 V    cascode bias: the bias block sinks 15 uA; V(IBH) = VC, about VDDH - 1.65 V
*   SRC_E1   in   1.8 V  high: source current steered to E1 (anodic)
*   SRC_E2   in   1.8 V  high: source current steered to E2 (cathodic)
*   SRC_DUMP in   1.8 V  high: source current steered to the dump at VSS; the dump also takes it
*                        whenever SRC_E1 and SRC_E2 are both low
*   SNK_E1   in   1.8 V  high: E1 tied to VSS (5 V NMOS switch, gate at VDDH)
*   SNK_E2   in   1.8 V  high: E2 tied to VSS
*   RANGE    in   1.8 V  0: one segment (1:2.5, 100 uA range); 1: ten segments (1:25, 1 mA range)
*   MOFF     in   1.8 V  high: every segment's gate at VDDH (code 0: nothing reaches the load)
*   E1, E2   out  5 V    electrode pins, 0..VDDH
*   VDD, VDDH, VSS       1.8 V logic rail, 5 V rail, ground
*
* Budget lines it answers to (shared/architecture.md, Budgets; review R4, R8, R11):
*   Icp = code x 0.625 uA, 30 uA at code 48; mirror 1:25 on the 1 mA range, 1:2.5 on 100 uA
*   headroom at 0.7 V, 4.5 V rail: sink switch <= 60 mV, mirror vdsat <= 0.2 V, cascode vdsat
*     <= 0.2 V, the same at code 63's 984 uA; 1% droop from 2 V to 0.7 V
*   phase start: output within 1% of its held value 0.3 us after the steering edge (R4);
*     VDDH-referred cascode bias with >= 25 pF MIM reservoir and a 10..20 uA branch
*   make before break: the block only switches cleanly in the order the sequencer gives (R8)
*   overhead power: mirror input 150 uW at code 48, 5 V biases <= 75 uW (the IBH branch is the
*     only 5 V bias), level shifters static ~0
*   output compression <= 0.05 LSB over codes 1..63 at VDDH - 2 V
*   code-0 output <= 10 nA at 70 C (MOFF)

* ---------------------------------------------------------------------------------------------
* 1.8 V inverter (logic helper)
.subckt hb_inv18 A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min L: logic
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min L: logic
.ends hb_inv18

* 1.8 V two-input NOR (logic helper)
.subckt hb_nor2 A B Y VDD VSS
XP1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair: 2x width
XP2 Y B m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair: 2x width
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min L: logic
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min L: logic
.ends hb_nor2

* 1.8 V three-input NOR (logic helper)
.subckt hb_nor3 A B C Y VDD VSS
XP1 m1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series triple: 3x width
XP2 m2 B m1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP3 Y C m2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends hb_nor3

* Level shifter 1.8 V -> VDDH: OUT follows A, OUTB is its complement; no static current.
.subckt hb_ls A OUT OUTB VDD VDDH VSS
XI A AB VDD VSS hb_inv18
XN1 OUTB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Vgs only 1.62 V at ss_cold: wide, to beat the PMOS 10:1
XN2 OUT AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XN1
XP1 OUTB OUT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled load: the NMOS must win at Vgs 1.62 V
XP2 OUT OUTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP1
.ends hb_ls

* VDDH buffer with a fast rise and a slow fall: a PMOS switch driven by it turns on late and off
* early, so the pass switch and the pull-up of one line never conduct together (break before make).
.subckt hb_bufsf A Y VDDH VSS
XP1 m A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage: small, balanced
XN1 m A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first stage: small, balanced
XP2 Y m VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise: switch off within ns
XN2 Y m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: slow fall (~10 ns) outlasts the shifter's own skew
XC VSS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MOS capacitor, gate on Y: inverted over the whole fall, ~90 fF sets the slow fall
.ends hb_bufsf

* Line switch: A high -> LINE at SRCV (VC, or the mirror gate IN); A low -> LINE at VDDH.
.subckt hb_sw A LINE SRCV VDD VDDH VSS
XL A O OB VDD VDDH VSS hb_ls
XBP OB PG VDDH VSS hb_bufsf
XBU O PU VDDH VSS hb_bufsf
XMP LINE PG SRCV VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass: Vsg >= 3 V, ~1 kOhm, line of ~1 pF settles in ns
XMU LINE PU VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up: line to VDDH in ~10 ns
.ends hb_sw

* Sink switch: A high -> E tied to VSS, gate at VDDH.
.subckt hb_sink A E VDD VDDH VSS
XL A O OB VDD VDDH VSS hb_ls
XP1 m O VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer stage 1
XN1 m O VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffer stage 1
XP2 GK m VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives ~0.2 pF of switch gate in ~10 ns
XN2 GK m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP2
XS E GK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 60 um: ~30 Ohm at Vgs 5 V, <= 60 mV at 984 uA at ss_cold 4.5 V
.ends hb_sink

* Output segment group: nu segments in parallel, each 2.5 x the mirror input (five units of the
* input's two), with their three steering cascodes at the input cascode's current density.
* A segment's five 40/2 units are the fingers of one device (nf = 5 nu, so the model bins on
* the 40 um finger, like the input's); one instance per group is one mismatch draw of the whole
* group's area, the same spread as the sum of its units' draws. Segments 1..9 always switch
* together (RANGE), so they are one group of nu = 9 (one ninth of the simulator's work).
.subckt hb_seg GS CE1 CE2 CD E1 E2 VDDH VSS nu=1
XM A GS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w={200*nu} l=2 nf={5*nu} ad={11.6*(5*nu+1)/2} as={11.6*(5*nu+1)/2} pd={80.58*(5*nu+1)/2} ps={80.58*(5*nu+1)/2} $ mirror: 5 units of 40/2 a segment (W/L 20: vdsat ~0.15 V at 19.7 uA a unit, code 63); 80 um2 a unit halves the ratio mismatch that bows the INL
XC1 E1 CE1 A VDDH sky130_fd_pr__pfet_g5v0d10v5 w={100*nu} l=1 nf={5*nu} ad={5.8*(5*nu+1)/2} as={5.8*(5*nu+1)/2} pd={40.58*(5*nu+1)/2} ps={40.58*(5*nu+1)/2} $ cascode to E1: input cascode's density, vdsat ~0.15 V
XC2 E2 CE2 A VDDH sky130_fd_pr__pfet_g5v0d10v5 w={100*nu} l=1 nf={5*nu} ad={5.8*(5*nu+1)/2} as={5.8*(5*nu+1)/2} pd={40.58*(5*nu+1)/2} ps={40.58*(5*nu+1)/2} $ cascode to E2: as XC1
XCD VSS CD A VDDH sky130_fd_pr__pfet_g5v0d10v5 w={100*nu} l=1 nf={5*nu} ad={5.8*(5*nu+1)/2} as={5.8*(5*nu+1)/2} pd={40.58*(5*nu+1)/2} ps={40.58*(5*nu+1)/2} $ cascode to the dump: as XC1, keeps A where it will be in the phase
.ends hb_seg

* Reservoir unit: 4 x 30 um x 30 um MIM, about 7.4 pF
.subckt hb_res P N
XC1 P N sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ MIM 30 x 30 um: largest plate
XC2 P N sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ MIM 30 x 30 um
XC3 P N sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ MIM 30 x 30 um
XC4 P N sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ MIM 30 x 30 um
.ends hb_res

* ---------------------------------------------------------------------------------------------
.subckt hbridge IN IBH SRC_E1 SRC_E2 SRC_DUMP SNK_E1 SNK_E2 RANGE MOFF E1 E2 VDD VDDH VSS

* Cascode bias VC (= IBH): the bias block's 15 uA in a PMOS diode, VC = VDDH - 1.65 V, so the
* mirror keeps ~0.37 V Vsd at code 48 and the cascodes ~0.33 V Vsd at VDDH - 0.7 V.
XMB IBH IBH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 2: Vsg ~1.65 V at 15 uA
XR1 IBH VDDH hb_res $ reservoir, VDDH-referred (R4): a steering line's charge moves VC < 50 mV
XR2 IBH VDDH hb_res
XR3 IBH VDDH hb_res
XR4 IBH VDDH hb_res

* Mirror input: two units and a two-unit cascode, gate tied to IN (cascoded diode).
XMI AI IN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=2 ad=17.4 as=17.4 pd=120.87 ps=120.87 $ input: two 40/2 units as fingers, as a segment's unit; 160 um2: its 12 mV/sqrt(um2) Vt spread would bow the INL by ~0.5 LSB at 40 um2
XCI IN IBH AI VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87 $ input cascode at the output cascodes' density: equal mirror Vds

* Segment gate lines: GA (segment 0) follows IN unless MOFF; GR (segments 1..9) only when RANGE.
XIM MOFF MOFFB VDD VSS hb_inv18
XIR RANGE RANGEB VDD VSS hb_inv18
XNR RANGEB MOFF ENR VDD VSS hb_nor2
XSWA MOFFB GA IN VDD VDDH VSS hb_sw
XSWR ENR GR IN VDD VDDH VSS hb_sw
Cw_gr GR VDDH 20f $ estimated wire load
Cw_ga GA VDDH 5f $ estimated wire load

* MIRROR GATE PRECHARGE
* While every SRC is low the gate is pulled to where XMI carries about 0.4 uA, just under
* code 1's 0.625 uA, so a pulse after code 0 or a long idle does not slew 7 pF from VDDH on
* code 1's own current. XPD follows two diode drops (XRP, XFP) under VDDH: it pulls hard
* while the gate is high and stops where XMI and XPD carry equal currents.
XPRE SRC_E1 SRC_E2 SRC_DUMP pre VDD VSS hb_nor3
XPB nbias IBH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/32 of XMB: I2 about 0.47 uA
XNB nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of I2 for XNS: long L, a 0.5 uA branch
XNS vclamp nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I2 through the replica stack
XRP vrep vrep VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one mirror unit: half of XMI, so XMI carries 2 I2 at vrep
XFP vclamp vclamp vrep vrep sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ well on its source, as XPD
XPD pdrain vclamp IN IN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of XFP: XMI settles at I2 sqrt(2 x 1/4), 0.7 I2
XPS pdrain pre VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drain: little charge taken from IN as it turns off
Cw_pre vclamp VSS 10f $ estimated wire load

* Steering lines: at VC = that cascode on, at VDDH = off. Segment 0 and segments 1..9 have their
* own lines, so on the 100 uA range only segment 0's lines move: a tenth of the charge into VC and
* of the Miller current into the electrode at each steering edge (R4 at code 1).
XSE1 SRC_E1 CE1A IBH VDD VDDH VSS hb_sw
XSE2 SRC_E2 CE2A IBH VDD VDDH VSS hb_sw
XSD DMP CDA IBH VDD VDDH VSS hb_sw
XIE1 SRC_E1 SE1B VDD VSS hb_inv18
XIE2 SRC_E2 SE2B VDD VSS hb_inv18
XNE1 SE1B RANGEB SE1R VDD VSS hb_nor2
XNE2 SE2B RANGEB SE2R VDD VSS hb_nor2
* The dump line is on whenever no electrode line is, and segments 1..9 dump on the 100 uA
* range, so that every segment's node A sits below VDDH in every state.
XNEL SRC_E1 SRC_E2 NOEL VDD VSS hb_nor2
XNDM SRC_DUMP NOEL DMPB VDD VSS hb_nor2
XIDM DMPB DMP VDD VSS hb_inv18
XNDR DMP RANGEB SDRB VDD VSS hb_nor2
XIDR SDRB SDR VDD VSS hb_inv18
XSE1R SE1R CE1R IBH VDD VDDH VSS hb_sw
XSE2R SE2R CE2R IBH VDD VDDH VSS hb_sw
XSDR SDR CDR IBH VDD VDDH VSS hb_sw
Cw_ce1r CE1R VDDH 20f $ estimated wire load
Cw_ce2r CE2R VDDH 20f $ estimated wire load
Cw_cdr CDR VDDH 20f $ estimated wire load

* Ten output segments: segment 0 alone, segments 1..9 as one group.
XS0 GA CE1A CE2A CDA E1 E2 VDDH VSS hb_seg nu=1
XS1 GR CE1R CE2R CDR E1 E2 VDDH VSS hb_seg nu=9
Cw_e1 E1 VSS 30f $ estimated wire load
Cw_e2 E2 VSS 30f $ estimated wire load

* Sink switches.
XK1 SNK_E1 E1 VDD VDDH VSS hb_sink
XK2 SNK_E2 E2 VDD VDDH VSS hb_sink
.ends hbridge
