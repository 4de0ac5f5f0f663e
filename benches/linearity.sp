kulora linearity: output current of codes 0..63 at the electrode pins, decay off

* INCLUDE
* The driver takes the sequencer's place.
.include benches/top_common.inc
.model kulora_seq d_cosim(simulation="$ROOT/build/rtl/lin_driver.so")

* OPTIONS
* Bypass stays off in signoff/kulora.toml, because with it on the held storage gates read
* differently at each reltol (0.2 LSB of scatter).
.option method=gear

* SOURCES
VRG rg_s 0 {(range_ma > 0.5) ? vdd : 0}
RRG rg_s rng 1k

* inputs the driver ignores
RCLK lo_s clk 1k
RTRG lo_s trig 1k
RC5 lo_s c5 1k
RC4 lo_s c4 1k
RC3 lo_s c3 1k
RC2 lo_s c2 1k
RC1 lo_s c1 1k
RC0 lo_s c0 1k
RK3 lo_s k3 1k
RK2 lo_s k2 1k
RK1 lo_s k1 1k
RK0 lo_s k0 1k
RP7 lo_s p7 1k
RP6 lo_s p6 1k
RP5 lo_s p5 1k
RP4 lo_s p4 1k
RP3 lo_s p3 1k
RP2 lo_s p2 1k
RP1 lo_s p1 1k
RP0 lo_s p0 1k

* LOAD
* E2 at the rail minus 2 V, E1 at 0 V
VREAD e2 0 {vddh - 2}
VE1 e1 0 0

* SAVES
.save i(vread) v(busy)

* CONTROL
* XSPICE cuts trtol to 1 with a digital model in the deck, and xtrtol restores 7 because the
* driver's edges are breakpoints anyway. Gear, because trapezoidal integration rings in
* I(VREAD) at trtol 7 (0.19 LSB at one code on the 100 uA range).
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 50n 485u 0 0.2u
wrdata lin.txt i(vread) v(busy)
.endc
.end
