kulora linearity: output current of codes 0..63 at the electrode pins, decay off
* Rows: inl_100u, dnl_100u, inl_1m, dnl_1m and their stretch rows (linearity.inl_lsb,
* linearity.dnl_lsb); {range_ma} picks the range (0.1 or 1).
* The top cell runs with a bench driver (benches/drivers/lin_driver.sv) in the sequencer's
* place: it steps CODE 0..63 in rising order from its own timing, with no clock: PREPARE
* 4 us, then each code REPLICATE (16 us for codes 0..2 as the sequencer, 5 us after) and
* READ (8 us for codes 0..2, 2 us after) with arrays A + C driving, the source steered to E2
* throughout; BUSY is high during each READ. CLK is held low. E2 reads into a bench source
* at VDDH - 2 V (the rail minus the load voltage at 2 V), E1 into 0 V. benches/measure.py
* (post) averages I(VREAD) over the last microsecond of each READ and prints the end-point
* INL and DNL in LSB: inl_lsb = max |INL|, dnl_lsb = max |DNL|, and dnl1_lsb, the step from
* code 0 to code 1.

.include benches/top_common.inc
.model kulora_seq d_cosim(simulation="$ROOT/build/rtl/lin_driver.so")
VRG rg_s 0 {(range_ma > 0.5) ? vdd : 0}
RRG rg_s rng 1k
* inputs the driver ignores, the clock among them, held low through 1 kOhm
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


* the electrodes read into bench sources
VREAD e2 0 {vddh - 2}
VE1 e1 0 0

* The held storage gates carry the copy: the default reltol (1e-3) lets the solution move
* them by about 1 mV, 0.2 LSB of scatter from code to code (doc/failures.md, 18).
.option reltol=1e-4
.save i(vread) v(busy)
.control
set wr_singlescale
set wr_vecnames
tran 50n 510u 0 0.2u
wrdata lin.txt i(vread) v(busy)
.endc
.end
