kulora channel with its inputs changed in mid-pulse

* INCLUDE
.include benches/top_common.inc
.include benches/clock.inc
.model kulora_seq d_cosim(simulation="$ROOT/build/rtl/kulora_seq.so")

* SOURCES
* pins that change at 15 us, in REPLICATE
VCH_HL chl_s 0 pwl(0 {vdd} 15u {vdd} 15.005u 0)
VCH_LH clh_s 0 pwl(0 0 15u 0 15.005u {vdd})
* CODE 48 (110000) -> 24 (011000)
RC5 chl_s c5 1k
RC4 hi_s c4 1k
RC3 clh_s c3 1k
RC2 lo_s c2 1k
RC1 lo_s c1 1k
RC0 lo_s c0 1k
* RANGE 1 -> 0
RRG chl_s rng 1k
* DECAY 7 (0111) -> 15 (1111)
RK3 clh_s k3 1k
RK2 hi_s k2 1k
RK1 hi_s k1 1k
RK0 hi_s k0 1k
* PW 100 (01100100) -> 20 (00010100)
RP7 lo_s p7 1k
RP6 chl_s p6 1k
RP5 chl_s p5 1k
RP4 clh_s p4 1k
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
