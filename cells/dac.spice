.subckt dac IB D0 D1 D2 D3 D4 D5 EN OUT VDD VSS

* ENABLE
XIE1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L 0.25: low ff_hot leakage
XIE2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* DIODE BRANCH
XMD0 AD G VDD VDD sky130_fd_pr__pfet_01v8 w=20.0 l=8 nf=8 ad=3.262 as=3.262 pd=25.11 ps=25.11  $ 32 fingers: LSB / IB = 3/32
XMD1 AD G VDD VDD sky130_fd_pr__pfet_01v8 w=20.0 l=8 nf=8 ad=3.262 as=3.262 pd=25.11 ps=25.11
XMD2 AD G VDD VDD sky130_fd_pr__pfet_01v8 w=20.0 l=8 nf=8 ad=3.262 as=3.262 pd=25.11 ps=25.11
XMD3 AD G VDD VDD sky130_fd_pr__pfet_01v8 w=20.0 l=8 nf=8 ad=3.262 as=3.262 pd=25.11 ps=25.11
XMDC G VBC AD VDD sky130_fd_pr__pfet_01v8 w=64.0 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6  $ units' density: equal drains
XSIB G EN IB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ under 10 mV drop
XSG G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast restart from VSS

* CASCODE BIAS
XMP PC G VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=8 nf=2 ad=1.087 as=1.087 pd=8.37 ps=8.37  $ 2/3 unit: tracks the units
XSP PC EN NC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for a 1:1 fold
XMN2 VBC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN NC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMX VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit drains 0.3 V down
XSX VBC EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMP
XMDP DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ near IN: little steering charge

* BIT 0
XI0 D0B D0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ0 D0B D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNO0a SO0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ OUT gate
XNO0b SO0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO0c SO0 EN NO0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO0d NO0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND0a SD0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dump gate
XND0b SD0 D0B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND0c SD0 EN ND0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND0d ND0 D0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one instance a unit: own mismatch
XU0_0 A0 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ diode's fingers, 0.85 % sigma
XC0 C0 VBC A0 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ weak inversion
XO0 OUT SO0 C0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ under 10 mV drop
XP0 DUMP SD0 C0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT 1
XI1 D1B D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ1 D1B D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNO1a SO1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ OUT gate
XNO1b SO1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO1c SO1 EN NO1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO1d NO1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1a SD1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dump gate
XND1b SD1 D1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1c SD1 EN ND1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1d ND1 D1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_0 A1 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU1_1 A1 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XC1 C1 VBC A1 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XO1 OUT SO1 C1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 DUMP SD1 C1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 2
XI2 D2B D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ2 D2B D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNO2a SO2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ OUT gate
XNO2b SO2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2c SO2 EN NO2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2d NO2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2a SD2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dump gate
XND2b SD2 D2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2c SD2 EN ND2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2d ND2 D2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_0 A2 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU2_1 A2 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU2_2 A2 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU2_3 A2 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XC2 C2 VBC A2 VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XO2 OUT SO2 C2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2 DUMP SD2 C2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BIT 3
XI3 D3B D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ3 D3B D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNO3a SO3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ OUT gate
XNO3b SO3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO3c SO3 EN NO3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO3d NO3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3a SD3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dump gate
XND3b SD3 D3B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3c SD3 EN ND3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3d ND3 D3B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_0 A3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU3_1 A3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU3_2 A3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU3_3 A3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU3_4 A3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU3_5 A3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU3_6 A3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU3_7 A3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XC3 C3 VBC A3 VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XO3 OUT SO3 C3 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP3 DUMP SD3 C3 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58

* BIT 4
XI4 D4B D4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ4 D4B D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNO4a SO4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ OUT gate
XNO4b SO4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO4c SO4 EN NO4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO4d NO4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4a SD4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dump gate
XND4b SD4 D4B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4c SD4 EN ND4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4d ND4 D4B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_0 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_1 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_2 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_3 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_4 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_5 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_6 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_7 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_8 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_9 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_10 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_11 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_12 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_13 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_14 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU4_15 A4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XC4 C4 VBC A4 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6
XO4 OUT SO4 C4 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58
XP4 DUMP SD4 C4 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58

* BIT 5
XI5 D5B D5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ5 D5B D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNO5a SO5 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ OUT gate
XNO5b SO5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO5c SO5 EN NO5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO5d NO5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND5a SD5 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dump gate
XND5b SD5 D5B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND5c SD5 EN ND5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND5d ND5 D5B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_0 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_1 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_2 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_3 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_4 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_5 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_6 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_7 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_8 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_9 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_10 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_11 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_12 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_13 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_14 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_15 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_16 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_17 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_18 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_19 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_20 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_21 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_22 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_23 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_24 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_25 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_26 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_27 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_28 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_29 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_30 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XU5_31 A5 G VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XC5 C5 VBC A5 VDD sky130_fd_pr__pfet_01v8 w=192 l=0.5 ad=55.68 as=55.68 pd=384.6 ps=384.6
XO5 OUT SO5 C5 VDD sky130_fd_pr__pfet_01v8 w=64 l=0.25 ad=18.56 as=18.56 pd=128.6 ps=128.6
XP5 DUMP SD5 C5 VDD sky130_fd_pr__pfet_01v8 w=64 l=0.25 ad=18.56 as=18.56 pd=128.6 ps=128.6

.ends dac
