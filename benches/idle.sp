kulora idle: output current at code 0 right after a code-63 pulse

* INCLUDE
.include benches/top_common.inc
.include benches/clock.inc
.model kulora_seq d_cosim(simulation="$ROOT/build/rtl/kulora_seq.so")

* SOURCES
* TRIG every 4 us from 5 us
VTRG trg_s 0 pulse(0 {vdd} 5u 5n 5n 2u 4u)
RTRG trg_s trig 1k

* CODE 63 and PW 20 (00010100) until 12 us, then CODE 0 and PW 100 (01100100)
VCODE code_s 0 pwl(0 {vdd} 12u {vdd} 12.005u 0)
VPW pw_s 0 pwl(0 0 12u 0 12.005u {vdd})
RC5 code_s c5 1k
RC4 code_s c4 1k
RC3 code_s c3 1k
RC2 code_s c2 1k
RC1 code_s c1 1k
RC0 code_s c0 1k

RP7 lo_s p7 1k
RP6 pw_s p6 1k
RP5 pw_s p5 1k
RP4 code_s p4 1k
RP3 lo_s p3 1k
RP2 hi_s p2 1k
RP1 lo_s p1 1k
RP0 lo_s p0 1k

* RANGE 1, DECAY 0
RRG hi_s rng 1k
RK3 lo_s k3 1k
RK2 lo_s k2 1k
RK1 lo_s k1 1k
RK0 lo_s k0 1k

* LOAD
RLOAD e2 nl 3.7k
VLOAD nl nc 0
CLOAD nc e1 240n

* SAVES
.save v(busy) v(xdut.snk_e2) v(xdut.snk_e1) i(vload)

* CONTROL
* Means, so that a switching edge's charge is not read as output current.
.control
tran 50n 420u 0 0.1u
meas tran tb2 when v(busy)=0.9 rise=2 td=1u
meas tran tc0 when v(xdut.snk_e2)=0.9 fall=1 td=$&tb2
meas tran ta0 when v(xdut.snk_e1)=0.9 fall=1 td=$&tb2
let tc5 = tc0 + 5u
let tc1 = tc0 + 100u
let ta5 = ta0 + 5u
let ta1 = ta0 + 100u
meas tran ic5 avg i(vload) from=$&tc0 to=$&tc5
meas tran ic avg i(vload) from=$&tc0 to=$&tc1
meas tran ia5 avg i(vload) from=$&ta0 to=$&ta5
meas tran ia avg i(vload) from=$&ta0 to=$&ta1
let iout = abs(ic5)
if abs(ic) > iout
  let iout = abs(ic)
end
if abs(ia5) > iout
  let iout = abs(ia5)
end
if abs(ia) > iout
  let iout = abs(ia)
end
let iout_na = 1e9 * iout
echo "iout_na = $&iout_na"
.endc
.end
