kulora powerup: the whole channel from zero supplies, then reset, one TRIG and the first pulse

* INCLUDE
.include cells/kulora.spice
.model kulora_seq d_cosim(simulation="$ROOT/build/rtl/kulora_seq.so")

* PARAMETERS
* vddh_first 1 ramps VDDH first and VDD 20 us after VDDH is up, 0 the other way round. wake is
* the delay from both supplies up to the reset release, and TRIG follows 3 us after the release.
.param vddh_first = 1
.param wake = 0
.param tramp = 20u
.param wake_time = {wake}
.param ramp = {tramp}
.param tfirst = 2u
.param tsecond = {tfirst + ramp + 20u}
.param tup = {tsecond + ramp}
.param trst = {tup + wake_time}
.param ttrig = {trst + 3u}
.param th0 = {vddh_first > 0.5 ? tfirst : tsecond}
.param tv0 = {vddh_first > 0.5 ? tsecond : tfirst}
.csparam tstop = {ttrig + 32u}
.csparam trst = {trst}
.csparam ttrig = {ttrig}
.csparam vddh_first = {vddh_first}
.csparam twin = {tsecond}
.csparam tfirst = {tfirst}
.csparam ramp = {ramp}

* SUPPLIES
VDDH vddh 0 pwl(0 0 {th0} 0 {th0 + ramp} {vddh})
VDD  vdd  0 pwl(0 0 {tv0} 0 {tv0 + ramp} {vdd})

* REFERENCE
* The bench's reference follows VDD, as an on-chip one would: no current while VDD is absent,
* then 10 uA in step with VDD's ramp.
IREF 0 iref pwl(0 0 {tv0} 0 {tv0 + ramp} 10u)
RIREF iref 0 10meg

* INPUT LEVELS
* The pins' driver shares VDD, so a high input rises with VDD's ramp.
VHI hi_s 0 pwl(0 0 {tv0} 0 {tv0 + ramp} {vdd})
VLO lo_s 0 0
VRST rst_s 0 pwl(0 0 {trst} 0 {trst + 5n} {vdd})
RRST rst_s rst_n 1k

* CLOCK
* The sequencer's model takes its asynchronous reset only at an edge and holds zeros until
* then (sinks open, MOFF low). The clock runs from the start of VDD's ramp, so its first edge
* applies the reset that RST_N gives in silicon as soon as the logic has a supply.
VCLK clk_s 0 pulse(0 {vdd} {tv0 + 0.5u} 5n 5n 0.495u 1u)
RCLK clk_s clk 1k

* DUT
XDUT vddh vdd 0 iref clk rst_n trig c5 c4 c3 c2 c1 c0 rng k3 k2 k1 k0 k3 k2 k1 k0
+ p7 p6 p5 p4 p3 p2 p1 p0 e1 e2 busy kulora
CBUSY busy 0 10f

* CODE, RANGE, DECAY AND PW
* CODE 48, RANGE 1, DECAY 10, PW 10: only the cathodic phase's start is read
RC5 hi_s c5 1k
RC4 hi_s c4 1k
RC3 lo_s c3 1k
RC2 lo_s c2 1k
RC1 lo_s c1 1k
RC0 lo_s c0 1k
RRG hi_s rng 1k
RK3 hi_s k3 1k
RK2 lo_s k2 1k
RK1 hi_s k1 1k
RK0 lo_s k0 1k
RP7 lo_s p7 1k
RP6 lo_s p6 1k
RP5 lo_s p5 1k
RP4 lo_s p4 1k
RP3 hi_s p3 1k
RP2 lo_s p2 1k
RP1 hi_s p1 1k
RP0 lo_s p0 1k
VTRG trg_s 0 pwl(0 0 {ttrig} 0 {ttrig + 5n} {vdd} {ttrig + 3u} {vdd} {ttrig + 3u + 5n} 0)
RTRG trg_s trig 1k

* LOAD
RLOAD e2 nl 3.7k
VLOAD nl nc 0
CLOAD nc e1 240n

* SAVES
.save v(e1) v(e2) v(rst_n) v(trig) v(xdut.snk_e2) i(vload) v(vdd) v(vddh) i(vdd) i(vddh)
+ v(xdut.xhb.off)

* CONTROL
.control
source benches/powerup.ngs
.endc
.end
