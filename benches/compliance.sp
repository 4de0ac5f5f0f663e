kulora compliance: output current against the voltage left across the output stage

* INCLUDE
.include benches/top_common.inc
.include benches/clock.inc
.model kulora_seq d_cosim(simulation="$ROOT/build/rtl/kulora_seq.so")

* SOURCES
VTRG trg_s 0 pwl(0 0 5u 0 5.005u {vdd} 8u {vdd} 8.005u 0)
RTRG trg_s trig 1k
* CODE 48 = 110000, RANGE 1, DECAY 0, PW 90 = 01011010
RC5 hi_s c5 1k
RC4 hi_s c4 1k
RC3 lo_s c3 1k
RC2 lo_s c2 1k
RC1 lo_s c1 1k
RC0 lo_s c0 1k
RRG hi_s rng 1k
RK3 lo_s k3 1k
RK2 lo_s k2 1k
RK1 lo_s k1 1k
RK0 lo_s k0 1k
RP7 lo_s p7 1k
RP6 hi_s p6 1k
RP5 lo_s p5 1k
RP4 hi_s p4 1k
RP3 hi_s p3 1k
RP2 lo_s p2 1k
RP1 hi_s p1 1k
RP0 lo_s p0 1k

* LOAD
* E2's source stays at 0 V until E2's sink opens, because it would short the sink.
VREAD e2 0 pwl(0 0 29.8u 0 30.8u {vddh - 2} 60u {vddh - 2} 61u {vddh - 0.7} 90u {vddh - 0.7} 91u {vddh - 2})
VE1 e1 0 0

* SAVES
.save v(xdut.snk_e2) i(vread)

* CONTROL
* The 2 V mean brackets the 0.7 V step, so the slow hold droop cancels.
.control
tran 50n 128u 0 0.1u
meas tran t0 when v(xdut.snk_e2)=0.9 fall=1 td=1u
if t0 < 29.3u
  echo "compliance: the phase started at $&t0, expected 29.5 us"
  quit 1
end
if t0 > 29.7u
  echo "compliance: the phase started at $&t0, expected 29.5 us"
  quit 1
end
meas tran i2a avg i(vread) from=40u to=58u
meas tran i07 avg i(vread) from=70u to=88u
meas tran i2b avg i(vread) from=98u to=117u
let i2 = (i2a + i2b) / 2
let droop_pct = 100 * (i2 - i07) / i2
echo "droop_pct = $&droop_pct"
.endc
.end
