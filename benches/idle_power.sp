kulora idle power: IDLE after reset and IDLE after a code-48 pulse, in one run

* INCLUDE
.include benches/top_common.inc
.include benches/clock.inc
.model kulora_seq d_cosim(simulation="$ROOT/build/rtl/kulora_seq.so")

* SOURCES
* CODE 48 = 110000, RANGE 1, DECAY 10, PW 100 = 01100100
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
RP6 hi_s p6 1k
RP5 hi_s p5 1k
RP4 lo_s p4 1k
RP3 lo_s p3 1k
RP2 hi_s p2 1k
RP1 lo_s p1 1k
RP0 lo_s p0 1k
* TRIG at 32 us, after the window that reads IDLE after reset
VTRG trg_s 0 pwl(0 0 32u 0 32.005u {vdd} 35u {vdd} 35.005u 0)
RTRG trg_s trig 1k

* LOAD
RLOAD e2 nl 3.7k
VLOAD nl nc 0
CLOAD nc e1 240n

* SAVES
.save v(busy) v(vdd) v(vddh) i(vdd) i(vddh)

* CONTROL
* Both windows hold 20 whole clock periods. The pulse's balance ends near 296 us at tt.
.control
tran 50n 360u 0 0.1u
let pvdd = v(vdd) * (-i(vdd))
let pvddh = v(vddh) * (-i(vddh))
meas tran tb when v(busy)=0.9 fall=1 td=33u
let ta = tb + 20u
let tz = tb + 40u
meas tran preset_vdd avg pvdd from=10u to=30u
meas tran preset_vddh avg pvddh from=10u to=30u
meas tran ppulse_vdd avg pvdd from=$&ta to=$&tz
meas tran ppulse_vddh avg pvddh from=$&ta to=$&tz
let idle_reset_vdd_uw = 1e6 * preset_vdd
let idle_reset_vddh_uw = 1e6 * preset_vddh
let idle_pulse_vdd_uw = 1e6 * ppulse_vdd
let idle_pulse_vddh_uw = 1e6 * ppulse_vddh
let idle_reset_uw = idle_reset_vdd_uw + idle_reset_vddh_uw
let idle_pulse_uw = idle_pulse_vdd_uw + idle_pulse_vddh_uw
let idle_rise_uw = idle_pulse_uw - idle_reset_uw
echo "idle_reset_vdd_uw = $&idle_reset_vdd_uw"
echo "idle_reset_vddh_uw = $&idle_reset_vddh_uw"
echo "idle_pulse_vdd_uw = $&idle_pulse_vdd_uw"
echo "idle_pulse_vddh_uw = $&idle_pulse_vddh_uw"
echo "idle_reset_uw = $&idle_reset_uw"
echo "idle_pulse_uw = $&idle_pulse_uw"
echo "idle_rise_uw = $&idle_rise_uw"
.endc
.end
