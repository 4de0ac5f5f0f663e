* comparator: continuous-time comparator for active charge balancing in the kulora channel.
*
* Two 5 V NMOS switches connect the electrode pins to the inner inputs only while EN is high; while
* EN is low the inner inputs are tied to VSS and every branch is off. A PMOS input pair (the
* 1.8 V PMOS needs about 1 V Vsg, so its sources sit near 1 V with the inputs at VSS +- 150 mV)
* drives an NMOS mirror load; an NMOS common-source stage and two inverters give a rail-to-rail
* output.
*
* Ports (in order):
*   E1   in   5 V pin, read near VSS (-0.15..+0.15 V while EN is high)   electrode 1
*   E2   in   5 V pin, read near VSS                                        electrode 2
*   EN   in   1.8 V  high: switches closed and comparator biased; low: off, <= 10 nA from VDD
*   OUT  out  1.8 V  high when V(E1) > V(E2); low while EN is low
*   IB   in   1.8 V  bias: the bias block sinks 5 uA (PMOS diode from VDD, cut while EN is low)
*   VDD, VSS         1.8 V rail, ground
*
* Budget lines it answers to (shared/architecture.md, Budgets and Sequence; review R7, R8):
*   residual: comparator 3 sigma offset <= 12 mV (row comparator_offset: mean +- 3 sigma within
*     +-50 mV over 30 mismatch samples at each corner)
*   resolves a 2 mV input within 2 us; valid 3 us after EN rises (on for the whole BALANCE state)
*   inner inputs tied to VSS while the isolation switches are open (R8)
*   off in the phases: no power budget while EN is low (<= 10 nA)

.subckt cmp_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5: off leakage at ff 70 C a few hundred pA, speed not needed
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XP
.ends cmp_inv

.subckt comparator E1 E2 EN OUT IB VDD VSS
XIE EN ENB VDD VSS cmp_inv

* Isolation: 5 V NMOS (the pins reach VDDH in a phase), gate from the 1.8 V EN: the pins are read
* only near VSS, where Vgs = EN gives ~1 V overdrive; the inner inputs tie to VSS while EN is low.
XSW1 E1 EN INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives only a gate: small, ~5 kOhm
XSW2 E2 EN INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSW1
XT1 INP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tie to VSS while off (R8)
XT2 INN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XT1

* Bias: IB's 5 uA in a PMOS diode, cut and pulled to VDD while EN is low.
XSI PB EN IB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch in the IB branch; L 1: it holds VDD while off at ff 70 C
XMB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, L = 2 as the tail it matches
XPU PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off: tail and second stage at zero current

* First stage: PMOS pair (5 uA tail), NMOS mirror load.
XMT TL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 1:1 with the diode, 5 uA
XM1 D1 INP TL VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input: 40 um2, sigma(dVt) ~1.1 mV; weak inversion, gm/I ~ 20
XM2 X INN TL VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input: matched to XM1
XL1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load diode: long L, strong inversion: gm_L ~ 0.4 gm_in, 16 um2
XL2 X D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load mirror: matched to XL1

* Second stage: NMOS common source at the load's W/L and current (2.5 uA balances at X = V(D1):
* no systematic offset), PMOS source at half the diode.
XM6 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load's W/L, small gate: X node ~50 fF, 2 mV resolves in < 0.5 us
XM7 Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, half the diode
XPX X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off: X at VSS, XM6 off
XPY Y EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off: Y at VDD, so OUT low

* Output: two inverters (Y low when E1 > E2, OUT high).
XI1 Y YB VDD VSS cmp_inv
XI2 YB OUTB VDD VSS cmp_inv
XI3 OUTB OUT VDD VSS cmp_inv
.ends comparator
