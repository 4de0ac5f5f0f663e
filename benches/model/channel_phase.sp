model: the transistor channel for the model's comparison, one cathodic phase, code @CODE@, DECAY @DECAY@
.include @HEADER@
.include @NETLIST@
.include benches/top_common.inc
.include benches/clock.inc
.model kulora_seq d_cosim(simulation="@ROOT@/build/rtl/kulora_seq.so")
.option @OPTIONS@

* TRIG at 3 us
VTRG trg_s 0 pwl(0 0 3u 0 3.005u {vdd} 6u {vdd} 6.005u 0)
RTRG trg_s trig 1k

* CODE, RANGE 1, PW 200
@CHANNEL_CODE_PINS@
RRG hi_s rng 1k
@CHANNEL_DECAY_PINS@
RP7 hi_s p7 1k
RP6 hi_s p6 1k
RP5 lo_s p5 1k
RP4 lo_s p4 1k
RP3 hi_s p3 1k
RP2 lo_s p2 1k
RP1 lo_s p1 1k
RP0 lo_s p0 1k

* LOAD
RLOAD e2 nl @RLOAD@
VLOAD nl nc 0
CLOAD nc e1 @CLOAD@

.save v(e1) v(e2) v(xdut.snk_e2) i(vload)
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
tran 50n 229u 0 0.1u
wrdata @TABLE@ v(e1) v(e2) v(xdut.snk_e2) i(vload)
.endc
.end
