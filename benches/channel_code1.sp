kulora channel: a code-1 pulse right after a code-0 pulse, 1 mA range

* INCLUDE
.include benches/top_common.inc
.include benches/clock.inc
.model kulora_seq d_cosim(simulation="$ROOT/build/rtl/kulora_seq.so")

* SOURCES
* TRIG every 4 us from 5 us
VTRG trg_s 0 pulse(0 {vdd} 5u 5n 5n 2u 4u)
RTRG trg_s trig 1k

* CODE 0 and PW 1 for the first pulse, then CODE 1 and PW 10 from 12 us
VCH_LH clh_s 0 pwl(0 0 12u 0 12.005u {vdd})
VCH_HL chl_s 0 pwl(0 {vdd} 12u {vdd} 12.005u 0)
RC5 lo_s c5 1k
RC4 lo_s c4 1k
RC3 lo_s c3 1k
RC2 lo_s c2 1k
RC1 lo_s c1 1k
RC0 clh_s c0 1k
RP7 lo_s p7 1k
RP6 lo_s p6 1k
RP5 lo_s p5 1k
RP4 lo_s p4 1k
RP3 clh_s p3 1k
RP2 lo_s p2 1k
RP1 clh_s p1 1k
RP0 chl_s p0 1k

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
* The code-1 cathodic phase starts near 278 us and the anodic one 30 us later, at every corner.
.control
tran 20n 310u 0 0.1u
meas tran tb1 when v(busy)=0.9 fall=1 td=1u
meas tran t0 when v(xdut.snk_e2)=0.9 fall=1 td=$&tb1
let t1 = t0 + 1u
let t5 = t0 + 5u
meas tran iavg avg i(vload) from=$&t0 to=$&t5
let amp_err_pct = 100 * (iavg / 15.625u - 1)
echo "amp_err_pct = $&amp_err_pct"
meas tran icath1 avg i(vload) from=$&t0 to=$&t1
let cathodic_1us_pct = 100 * (icath1 / 15.625u - 1)
echo "cathodic_1us_pct = $&cathodic_1us_pct"

* anodic phase: the load current is negative
meas tran ta0 when v(xdut.snk_e1)=0.9 fall=1 td=$&t0
let ta1 = ta0 + 1u
meas tran ianod1 avg i(vload) from=$&ta0 to=$&ta1
let anodic_1us_pct = 100 * (-ianod1 / 15.625u - 1)
echo "anodic_1us_pct = $&anodic_1us_pct"
.endc
.end
