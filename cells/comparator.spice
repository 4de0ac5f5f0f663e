.subckt cmp_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5: low ff leakage
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XP
.ends cmp_inv

.subckt comparator E1 E2 EN OUT IB VDD VSS
XIE EN ENB VDD VSS cmp_inv

* ISOLATION
* The pins reach VDDH in a phase, so the switches are 5 V NMOS. Their gates come from the
* 1.8 V EN, which is enough because the pins are read only near VSS.
XSW1 E1 EN INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only a gate load
XSW2 E2 EN INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSW1
XT1 INP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input low while off
XT2 INN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XT1

* BIAS
XSI PB EN IB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 1: holds VDD off
XMB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 2 like the tail
XPU PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off: no bias

* FIRST STAGE
XMT TL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA tail
XM1 D1 INP TL VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 um2: 1.1 mV sigma
XM2 X INN TL VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XM1
XL1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L: low gm
XL2 X D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XL1

* SECOND STAGE
* XM6 has the load's W/L, and 2.5 uA balances it at X = V(D1), so there is no systematic offset.
XM6 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate: fast X node
XM7 Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, half the diode
XPX X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off: X at VSS
XPY Y EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off: OUT low

* OUTPUT
XI1 Y YB VDD VSS cmp_inv
XI2 YB OUTB VDD VSS cmp_inv
XI3 OUTB OUT VDD VSS cmp_inv
.ends comparator
