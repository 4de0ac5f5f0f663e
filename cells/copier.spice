.include splitter.spice
* copier: current copier with exponentially decaying output (kulora)
*
* Three equal switched arrays MA, MB, MC of standard-Vt 1.8 V NMOS memory transistors (thesis
* "Design of integrated neural/muscular stimulators", section 3.2.2). In replication (REP) each
* array is diode-connected at IN through transmission gates and takes I_DAC/3; its gate voltage
* stays on a storage gate, each on its own MIM (C1, C2, C3). In hold, A_ON/B_ON/C_ON turn on each
* array's 5 V output cascode, so OUT sinks 2/3 I_DAC (cathodic A+C, anodic B+C) or 1/3 (balance,
* C alone); an array that is off while another drives sinks its current from VDD through its dump
* cascode, so its drain stays at the hold voltage. LEAK_A (LEAK_B) lets the splitter drain GA
* (GB) linearly, so that
*     I(t) = I0/2 (1 + (1 - t/tau')^2),   tau' = C Vov / I_leak.
* Each array has five memory transistors, one per region (REG0..REG4 one-hot), sized in ratio to
* the region's mean current so that Vov stays in 0.30..0.46 V. Each memory transistor has its own
* 1.8 V cascode of 4x its W/L (same current density in every region, so the memory drain D sits at
* one voltage, set by the bias replica); the region is chosen by switching the cascode gates
* between VCAS and VSS. The memory drain is the same in replication and hold.
* Code table (sequencer): REG0 codes 1-2, REG1 3-5, REG2 6-12, REG3 13-28, REG4 29-63.
*
* Ports (in order):
*   IN      in    1.8 V  I_DAC = code x 0.9375 uA sourced in; in replication IN = storage gate
*                        (0.75..1.05 V over corners); in hold parked on a diode at ~0.5 V
*   INS     in    1.8 V  the diode switches' side of the replication loop (IN to G through INS);
*                        tied to IN outside the loop bench
*   OUT     out   5 V    sinks Icp = 2/3 I_DAC (two arrays on) through a 5 V NMOS cascode; 1.5..5.5 V
*   REP     in    1.8 V logic  high = replicate (all arrays diode-connected at IN)
*   A_ON B_ON C_ON  in  1.8 V logic  array MA/MB/MC drives OUT
*   LEAK_A LEAK_B   in  1.8 V logic  the splitter's leak drains GA / GB (else parked on a replica)
*   ZERO    in    1.8 V logic  code 0: every storage gate held at VSS (through IN, pulled to VSS)
*   REG0..REG4      in  1.8 V logic  one-hot array region
*   DECAY0..DECAY3  in  1.8 V logic  leak setting, LSB first (0 = no leak)
*   IS      in    1.8 V  1 uA sourced in, for the splitter (pin at ~0.7 V)
*   IBC     in    1.8 V  2 uA sourced in, for the bias replicas (pin at ~0.9 V)
*   VDD VSS supply 1.8 V, 0
*
* Budget lines (architecture): Icp = code x 0.625 uA (30 uA at code 48); copier overdrive 0.30..0.46 V
* over each of 5 regions (R2); replication switches overdrive >= 0.15 V at both extremes,
* injection <= 1.5 mV on 2 pF (R1); DAC node <= VDD-0.5 V at ss_cold, >= D + vdsat + 50 mV at ff_hot;
* X node in hold >= Vds,mem + vdsat + 50 mV at ss_cold, <= 1.8 V at ff_hot; 5 V cascode gate from a
* VSS-referred replica, never from VDDH (R3); storage droop of MC <= 0.1 % in 250 us at ff_hot;
* replication settled to 0.1 LSB; loop phase margin >= 60 deg.

.subckt copier IN INS OUT REP A_ON B_ON C_ON LEAK_A LEAK_B ZERO REG0 REG1 REG2 REG3 REG4
+ DECAY0 DECAY1 DECAY2 DECAY3 IS IBC VDD VSS

*---------------------------------------------------------------- control logic
* s2: diode switches (IN-G) closed in REP or ZERO; s1: drain switches (IN-Y) and park, delayed
* by four slow inverters so that the storage gates are released before the drains move.
XNOR1 REP ZERO s2b VDD VSS copier_nor2
XIS2 s2b s2 VDD VSS copier_inv wn=1.68 wp=3.36 $ 4x: s2 carries ~60 fF of wiring, and the diode switches must open before s2b's edge kicks IN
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
* dump enables, low active: an array that is off while another array drives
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

*---------------------------------------------------------------- bias replicas (from IBC)
* VGR: replica memory diode, 2 uA at Vov ~0.37 V: sits where a storage gate sits (park for LEAK)
XBR IBC IBC VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=8 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ W/L 0.16: Vov 0.37 V at 2 uA, like a mid-region memory
XBM pb IBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ half of XBR: 1 uA into the PMOS diode
XP0 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS diode, weak inversion: small vdsat for the mirrors
XP1 vb5 pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA into the 5 V cascode replica; runs at ~0.12 V Vds at ss_cold
XP2 vcas pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA into the cascode replica
XP3 pk pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA keeper of the IN park
* VCAS (wide-swing replica): diode-connected cascode XCR on a triode memory replica XDR whose
* gate is VCAS too, so D tracks the memory overdrive; D ~0.42 V at tt
XCR vcas vcas dr VSS sky130_fd_pr__nfet_01v8 w=0.64 l=2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W/L 0.32: current density of the cascodes at mid-region
XDR dr vcas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long triode device: drops ~0.42 V at 1 uA
* VB5: 5 V cascode replica XHR (same density as the output cascodes at ~4 uA per array) on a
* triode device XYR that puts its source YR at ~0.62 V = D + cascode vdsat + margin
XHR vb5 vb5 yr VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 uA/um at 1 uA, four times an output cascode's density at code 63, so VB5 leaves every region cascode saturated in hold
XYR yr vcas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode: ~0.6 V at 1 uA, tracks D
* reservoirs: the region and hold switches draw their gate charge from these nodes
XCV1 VSS vcas VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ MOS cap ~0.5 pF, gate on VCAS
XCV2 VSS vb5 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ MOS cap, gate on VB5: with XCV3 ~20 pF, so the ~0.3 pC of two output cascode gates switched on together dips VB5 < 20 mV
XCV3 VSS vb5 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ as XCV2

*---------------------------------------------------------------- IN park and ZERO
XPD pk pk VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ park diode, W/L 3: takes a settling DAC (<= 59 uA) below 1.0 V; ~0.5 V at 0.5 uA. Three fingers keep the switch row low
XTPK IN pk s1b s1 VDD VSS copier_tg wn=2 wp=4 l=0.15 $ park switch: closed outside replication
XZ IN ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code 0: pulls IN, and through the diode switches every G, to VSS

*---------------------------------------------------------------- region cascode gates (shared by MA MB MC)
XTR0 vcas vc0 REG0 reg0b VDD VSS copier_tg wn=0.42 wp=0.42 l=0.15 $ static: min size
XTR1 vcas vc1 REG1 reg1b VDD VSS copier_tg wn=0.42 wp=0.42 l=0.15
XTR2 vcas vc2 REG2 reg2b VDD VSS copier_tg wn=0.42 wp=0.42 l=0.15
XTR3 vcas vc3 REG3 reg3b VDD VSS copier_tg wn=0.42 wp=0.42 l=0.15
XTR4 vcas vc4 REG4 reg4b VDD VSS copier_tg wn=0.42 wp=0.42 l=0.15
XGR0 vc0 reg0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unselected cascodes off
XGR1 vc1 reg1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR2 vc2 reg2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR3 vc3 reg3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR4 vc4 reg4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*---------------------------------------------------------------- hold cascode gates
* A hold gate opens only once s2 is low. REP falls on the same clock edge as A_ON or B_ON rises,
* and a cascode gate that moves while the diode switches still conduct kicks Y, IN and G. With
* ZERO high (code 0) the hold gates stay off, which arrays with their gates at VSS do not notice.
XNHA aonb s2 aen VDD VSS copier_nor2
XNHB bonb s2 ben VDD VSS copier_nor2
XNHC conb s2 cen VDD VSS copier_nor2
XIHA aen aenb VDD VSS copier_inv
XIHB ben benb VDD VSS copier_inv
XIHC cen cenb VDD VSS copier_inv
XTHA vb5 vha aen aenb VDD VSS copier_tg wn=0.84 wp=0.84 l=0.15 $ charges a 5 V gate (~0.1 pF) in << 1 us
XTHB vb5 vhb ben benb VDD VSS copier_tg wn=0.84 wp=0.84 l=0.15
XTHC vb5 vhc cen cenb VDD VSS copier_tg wn=0.84 wp=0.84 l=0.15
XGHA vha aenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ array off: 5 V cascode gate to VSS
XGHB vhb benb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGHC vhc cenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*---------------------------------------------------------------- the three arrays
XAA IN INS ga ya vc0 vc1 vc2 vc3 vc4 s1 s1b s2 s2b VDD VSS copier_array
XAB IN INS gb yb vc0 vc1 vc2 vc3 vc4 s1 s1b s2 s2b VDD VSS copier_array
XAC IN INS gc yc vc0 vc1 vc2 vc3 vc4 s1 s1b s2 s2b VDD VSS copier_array
* storage: MIM on all three gates (constant C: the decay needs a linear gate ramp). MC's storage is
* MIM too, not a MOS capacitor: a thin-oxide MOS capacitor with source and drain at VSS draws
* 1.2 pA (tt) to 7 pA (ff_hot) from its gate in the kit's model, 3..20x the 0.1 % hold budget.
XC1 ga VSS sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ 1.4 pF; with ~0.85 pF of memory gates C = 2.25 pF: DECAY ~9-10 at code 48, tt
XC2 gb VSS sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ as C1
XC3 gc VSS sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ as C1: the three arrays see equal storage and equal injection
* 5 V output cascodes, one per array; gate switched between VB5 and VSS
XHA OUT vha ya VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide: Vgs <= 0.9 V at 20 uA, ss_cold, so VB5 fits under 1.62 V; drawn as four fingers of 10 um
XHB OUT vhb yb VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XHA
XHC OUT vhc yc VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XHA

* dump cascodes, gate static on VB5 and the same size as the output cascodes: an array that does
* not drive keeps Y, and so its memory drain, at the hold voltage. The switch sits in the drain so
* that no gate charge is drawn from VB5 at a handover.
XDA nda vb5 ya VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XHA
XDB ndb vb5 yb VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XHA
XDC ndc vb5 yc VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XHA
XSA nda dmab VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ~60 mV at 20 uA, ss_cold; l=0.35: its ff_hot off-current stays out of Icp
XSB ndb dmbb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSA
XSC ndc dmcb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSA

*---------------------------------------------------------------- leak
XSPL IS DECAY0 DECAY1 DECAY2 DECAY3 lk VDD VSS splitter
XTLA lk ga LEAK_A lab VDD VSS copier_tg wn=0.42 wp=0.42 l=0.5 $ l=0.5: off-current << 5 % of 0.12 nA
XTLB lk gb LEAK_B lbb VDD VSS copier_tg wn=0.42 wp=0.42 l=0.5
XTLP lk IBC lpk lpkb VDD VSS copier_tg wn=0.42 wp=0.42 l=0.5 $ park the leak on the replica gate, near GA/GB: no charge step when it steers
.ends copier

* one array: five memory transistors with their cascodes, replication switches and dummies
.subckt copier_array IN INS G Y VC0 VC1 VC2 VC3 VC4 S1 S1B S2 S2B VDD VSS
* memory: W/L from the region's geometric-mean current (square law, then fitted at tt with
* copier_unit): Vov 0.37 V at the mean, 0.30..0.46 V at the ends
XM0 d0 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ REG0, 0.31..0.63 uA: W/L 0.040
XM1A d1 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ REG1, 0.94..1.56 uA: W/L 0.105 in two halves, drawn apart (common centroid)
XM1B d1 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2A d2 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.845 l=8 ad=0.24505 as=0.24505 pd=2.27 ps=2.27 $ REG2, 1.88..3.75 uA: W/L 0.21 in two halves
XM2B d2 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.845 l=8 ad=0.24505 as=0.24505 pd=2.27 ps=2.27
XM3A d3 G VSS VSS sky130_fd_pr__nfet_01v8 w=1.78 l=8 ad=0.5162 as=0.5162 pd=4.14 ps=4.14 $ REG3, 4.06..8.75 uA: W/L 0.45 in two halves
XM3B d3 G VSS VSS sky130_fd_pr__nfet_01v8 w=1.78 l=8 ad=0.5162 as=0.5162 pd=4.14 ps=4.14
XM4A d4 G VSS VSS sky130_fd_pr__nfet_01v8 w=3.685 l=8 ad=1.06865 as=1.06865 pd=7.95 ps=7.95 $ REG4, 9.06..19.7 uA: W/L 0.92 in two halves, 59 um2 for matching
XM4B d4 G VSS VSS sky130_fd_pr__nfet_01v8 w=3.685 l=8 ad=1.06865 as=1.06865 pd=7.95 ps=7.95
* cascodes: 4x the memory W/L, so Vov ~half and D the same in every region
XK0 Y VC0 d0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 0.16
XK1 Y VC1 d1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W/L 0.42
XK2 Y VC2 d2 VSS sky130_fd_pr__nfet_01v8 w=1.69 l=2 ad=0.4901 as=0.4901 pd=3.96 ps=3.96 $ W/L 0.85
XK3 Y VC3 d3 VSS sky130_fd_pr__nfet_01v8 w=3.56 l=2 ad=1.0324 as=1.0324 pd=7.7 ps=7.7 $ W/L 1.78
XK4 Y VC4 d4 VSS sky130_fd_pr__nfet_01v8 w=7.37 l=2 ad=2.1373 as=2.1373 pd=15.32 ps=15.32 $ W/L 3.7
* replication switches (R1: transmission gates)
XT1 IN Y S1 S1B VDD VSS copier_tg wn=2 wp=4 l=0.15 $ drain switch: <= 20 uA at a few 10 mV drop
XT2 INS G S2 S2B VDD VSS copier_tgl wn=0.84 wp=0.84 l=0.35 $ diode switch, low Vt: a standard gate is near 1 MOhm at 0.9..1.0 V on a 1.62 V rail, ss_cold
XT2D G G S2B S2 VDD VSS copier_tgl wn=0.42 wp=0.42 l=0.35 $ half-size dummy, opposite phase: cancels the switch's channel charge
.ends copier_array

* transmission gate between X and Y, closed when EN is high
.subckt copier_tg X Y EN ENB VDD VSS wn=0.42 wp=0.42 l=0.15
XN X EN Y VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP X ENB Y VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends copier_tg

* low-Vt transmission gate
.subckt copier_tgl X Y EN ENB VDD VSS wn=0.42 wp=0.42 l=0.35
XN X EN Y VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP X ENB Y VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends copier_tgl

* 1.8 V inverter, minimum size unless given
.subckt copier_inv A Y VDD VSS wn=0.42 wp=0.84
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 2x N for mobility
.ends copier_inv

* slow 1.8 V inverter for the switch-order delay (~0.3 ns a stage)
.subckt copier_invd A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: delay
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L: delay
.ends copier_invd

* 1.8 V NOR2
.subckt copier_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XPA m A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series: 4x N
XPB Y B m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series: 4x N
.ends copier_nor2
