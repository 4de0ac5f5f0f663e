kulora channel_split: one biphasic pulse with unequal cathodic and anodic leak codes

* INCLUDE
.include cells/kulora.spice
.include benches/clock.inc
.model kulora_seq d_cosim(simulation="$ROOT/build/rtl/kulora_seq.so")

* SUPPLIES, REFERENCE AND RESET
VDDH vddh 0 {vddh}
VDD  vdd  0 {vdd}
IREF 0 iref dc 10u
RIREF iref 0 10meg
VRST rst_s 0 pwl(0 0 2u 0 2.005u {vdd})
RRST rst_s rst_n 1k
VHI hi_s 0 {vdd}
VLO lo_s 0 0

* DUT
XDUT vddh vdd 0 iref clk rst_n trig c5 c4 c3 c2 c1 c0 rng k3 k2 k1 k0 a3 a2 a1 a0
+ p7 p6 p5 p4 p3 p2 p1 p0 e1 e2 busy kulora
CBUSY busy 0 10f

* SOURCES
* CODE 48 = 110000, RANGE 1, PW 200 = 11001000; DECAY and DECAYA from the row's dk and dka
RC5 hi_s c5 1k
RC4 hi_s c4 1k
RC3 lo_s c3 1k
RC2 lo_s c2 1k
RC1 lo_s c1 1k
RC0 lo_s c0 1k
RRG hi_s rng 1k
VK3 k3_s 0 {vdd * (floor(dk / 8) - 2 * floor(dk / 16))}
VK2 k2_s 0 {vdd * (floor(dk / 4) - 2 * floor(dk / 8))}
VK1 k1_s 0 {vdd * (floor(dk / 2) - 2 * floor(dk / 4))}
VK0 k0_s 0 {vdd * (dk - 2 * floor(dk / 2))}
RK3 k3_s k3 1k
RK2 k2_s k2 1k
RK1 k1_s k1 1k
RK0 k0_s k0 1k
VA3 a3_s 0 {vdd * (floor(dka / 8) - 2 * floor(dka / 16))}
VA2 a2_s 0 {vdd * (floor(dka / 4) - 2 * floor(dka / 8))}
VA1 a1_s 0 {vdd * (floor(dka / 2) - 2 * floor(dka / 4))}
VA0 a0_s 0 {vdd * (dka - 2 * floor(dka / 2))}
RA3 a3_s a3 1k
RA2 a2_s a2 1k
RA1 a1_s a1 1k
RA0 a0_s a0 1k
RP7 hi_s p7 1k
RP6 hi_s p6 1k
RP5 lo_s p5 1k
RP4 lo_s p4 1k
RP3 hi_s p3 1k
RP2 lo_s p2 1k
RP1 lo_s p1 1k
RP0 lo_s p0 1k
* TRIG at 5 us
VTRG trg_s 0 pwl(0 0 5u 0 5.005u {vdd} 8u {vdd} 8.005u 0)
RTRG trg_s trig 1k

* LOAD
RLOAD e2 nl 3.7k
VLOAD nl nc 0
CLOAD nc e1 240n

* SAVES
.save v(e1) v(e2) v(busy) v(xdut.src_e1)

* CONTROL
* The residual is read 0.5 us before BUSY falls, and before balance 0.5 us after the anodic
* source is switched off: the computed count's first pulse closes E1's sink a cycle later.
.control
set xtrtol=7
stop when time > 20u when v(busy) < 0.5
tran 20n 1000u 0 0.1u
meas tran ta when v(xdut.src_e1)=0.9 fall=1 td=1u
let tq = ta + 0.5u
meas tran tb when v(busy)=0.9 fall=1 td=1u
let tr = tb - 0.5u
let vdiff = v(e1) - v(e2)
meas tran vres find vdiff at=$&tr
meas tran vpre find vdiff at=$&tq
let residual_mv = 1000 * vres
let residual_pre_mv = 1000 * vpre
let balance_us = 1e6 * (tb - ta)
echo "residual_mv = $&residual_mv"
echo "residual_pre_mv = $&residual_pre_mv"
echo "balance_us = $&balance_us"
.endc
.end
