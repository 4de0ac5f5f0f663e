kulora channel: the whole channel with its sequencer, one biphasic pulse

* INCLUDE
.include benches/top_common.inc
.include benches/clock.inc
.model kulora_seq d_cosim(simulation="$ROOT/build/rtl/kulora_seq.so")

* SOURCES
* CODE 48 = 110000, RANGE 1, PW 100 = 01100100
RC5 hi_s c5 1k
RC4 hi_s c4 1k
RC3 lo_s c3 1k
RC2 lo_s c2 1k
RC1 lo_s c1 1k
RC0 lo_s c0 1k
RRG hi_s rng 1k
* DECAY from the parameter decay (10, the trim at tt)
.param decay=10
VK3 k3_s 0 {vdd * (floor(decay / 8) - 2 * floor(decay / 16))}
VK2 k2_s 0 {vdd * (floor(decay / 4) - 2 * floor(decay / 8))}
VK1 k1_s 0 {vdd * (floor(decay / 2) - 2 * floor(decay / 4))}
VK0 k0_s 0 {vdd * (decay - 2 * floor(decay / 2))}
RK3 k3_s k3 1k
RK2 k2_s k2 1k
RK1 k1_s k1 1k
RK0 k0_s k0 1k
RP7 lo_s p7 1k
RP6 hi_s p6 1k
RP5 hi_s p5 1k
RP4 lo_s p4 1k
RP3 lo_s p3 1k
RP2 hi_s p2 1k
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
.save v(e1) v(e2) v(busy) v(xdut.snk_e2) v(xdut.src_e1) i(vload) v(vdd) v(vddh) i(vdd) i(vddh)

* CONTROL
.control
source benches/channel.ngs
.endc
.end
