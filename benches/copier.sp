copier: held output current against the replicated DAC current, code 48

* OPTIONS
* Gear, because the trapezoidal rule rings on the extracted OUT node.
.options method=gear

* PARAMETERS
.param idac=45u

* SOURCES
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}

* DAC stand-in
IDAC nd 0 PWL(0 {idac} 17.5u {idac} 17.51u 0)
RDAC nd 0 10Meg
XMI1 nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMI2 ina nd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
VIN ina in 0

* bias currents
IIS vdd is 1u
RIS vdd is 10Meg
IIBC vdd ibc 2u
RIBC vdd ibc 10Meg

* ZERO, then REP, then A_ON and C_ON
VZERO zs 0 PWL(0 {vdd} 0.8u {vdd} 0.81u 0)
RZERO zs zero 1k
VREP reps 0 PWL(0 0 1u 0 1.01u {vdd} 17u {vdd} 17.01u 0)
RREP reps rep 1k
VAON aos 0 PWL(0 0 18u 0 18.01u {vdd})
RAON aos a_on 1k
VCON cos 0 PWL(0 0 18u 0 18.01u {vdd})
RCON cos c_on 1k
VREG4 r4s 0 {vdd}
RREG4 r4s reg4 1k
VLOW lows 0 0
RBON lows b_on 1k
RLKA lows leak_a 1k
RLKB lows leak_b 1k
RREG0 lows reg0 1k
RREG1 lows reg1 1k
RREG2 lows reg2 1k
RREG3 lows reg3 1k
RD0 lows decay0 1k
RD1 lows decay1 1k
RD2 lows decay2 1k
RD3 lows decay3 1k

* DUT
XDUT in in out rep a_on b_on c_on leak_a leak_b zero reg0 reg1 reg2 reg3 reg4
+ decay0 decay1 decay2 decay3 is ibc vdd 0 copier

* LOAD
* The wells sit on the measured side, so VMEAS reads all of OUT's current.
VMEAS vddh hs 0
XLI hm out hs hs sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=2 ad=17.4 as=17.4 pd=120.87 ps=120.87
XLC out vc hm hs sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87
XLB vc vc vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
IBH vc 0 15u
RBH vc 0 10Meg

* CONTROL
.control
save i(vmeas) i(vin)
tran 50n 28.5u 0 0.1u
meas tran irep avg i(vin) from=16u to=17u
meas tran icp avg i(vmeas) from=27.5u to=28.5u
let err = 100*(icp - 2*irep/3)/(2*irep/3)
echo "amp_err_pct = $&err"
.endc
.end
