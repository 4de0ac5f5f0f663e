# Kulora: single-channel biphasic current stimulator on SKY130

Kulora drives one pair of electrodes with charge-balanced biphasic current pulses for
implantable or wearable neuromuscular stimulation. A 6-bit DAC sets the amplitude, on a
100 uA or a 1 mA full scale. A current copier holds the DAC's current on storage gates for
each phase, and a sub-nanoamp leak drains one storage gate through the phase, so the
current decays and the electrode voltage stays flat instead of climbing with the double
layer's charge. A cascoded 5 V H-bridge delivers the current, a comparator reads the
residual voltage after the pulse and the sequencer balances it with short pulses.

    IREF ──► bias ──┬─► dac ──I_DAC──► copier (+ splitter) ──Icp──► hbridge ──► E1, E2 ──► load
                    │     ▲ D, EN         ▲ REP, A/B/C_ON, LEAK, REG, DECAY, ZERO         │
                    │     │               │              ▲ SRC_*, SNK_*, RANGE, MOFF      │
                    └─────┼───────────────┼──────────► comparator ◄── E1, E2 (balance) ───┘
                          │               │              │ cmp
    CLK, RST_N, TRIG, CODE, RANGE, DECAY, PW ─► sequencer ─► every control pin

## Pins
| Pin | Type | Direction | Domain | Function |
|---|---|---|---|---|
| VDDH | supply | - | 5 V (4.5 to 5.5 V) | output stage, its level shifters and 5 V biases |
| VDD | supply | - | 1.8 V (1.62 to 1.98 V) | DAC, copier, comparator, bias and logic |
| VSS | ground | - | - | common ground |
| IREF | analog | in | 1.8 V | 10 uA reference current sourced into the pin |
| CLK | digital | in | 1.8 V | 1 MHz clock; every time in the sequence is counted in its cycles |
| RST_N | digital | in | 1.8 V | asynchronous reset, active low |
| TRIG | digital | in | 1.8 V | a rising edge starts one pulse; counts only after TRIG was seen low after reset, and is ignored while BUSY |
| CODE5..CODE0 | digital | in | 1.8 V | amplitude, LSB = full scale / 64 (15.625 uA or 1.5625 uA) |
| RANGE | digital | in | 1.8 V | full scale: 0 = 100 uA, 1 = 1 mA |
| DECAY3..DECAY0 | digital | in | 1.8 V | leak setting, 0 = constant current; the leak is DECAY x about 0.12 nA |
| PW7..PW0 | digital | in | 1.8 V | width of each phase in us (1 to 255); 0 gives no pulse |
| E1, E2 | analog | out | 5 V | electrode pins: the cathodic phase sinks at E1 and sources at E2 |
| BUSY | digital | out | 1.8 V | high from an accepted TRIG to the end of balance |

CODE, RANGE, DECAY and PW are captured at the TRIG edge and held for the whole pulse, so
they may change at any time.

## Default conditions
Unless a row says otherwise: VDD = 1.8 V, VDDH = 5 V, 27 C, typical process, IREF = 10 uA,
CLK = 1 MHz, CODE = 48, RANGE = 1 (1 mA full scale), DECAY = 10, PW = 100 us, and the
bench load of 3.7 kOhm in series with 240 nF between E1 and E2. The corners are tt (the
default conditions), ss_cold (slow process, 0 C, VDD = 1.62 V, VDDH = 4.5 V, high
resistance and capacitance) and ff_hot (fast process, 70 C, VDD = 1.98 V, VDDH = 5.5 V,
low resistance and capacitance).

## Operation
One pulse runs through these states, one clock cycle a microsecond.

| State | Cycles | What happens |
|---|---|---|
| IDLE | - | E1 and E2 at VSS, source off, DAC off, the copier holds |
| PREPARE | 4 | DAC on and settling; a captured PW of 0 returns to IDLE |
| REPLICATE | 16 | all three copier arrays copy the DAC's current |
| WARM_C, MBB_C | 2 | the held current flows into the dump, then is steered to E2 while E2's sink is still closed |
| CATHODIC | PW | current from E2 to E1 through the load; the leak drains array A's storage gate |
| INTER | 18 | source into the dump; the arrays copy the DAC again in the last 16 cycles |
| WARM_A, MBB_A | 2 | as WARM_C and MBB_C, toward E1 |
| ANODIC | PW | current from E1 to E2; the leak drains array B's storage gate |
| BALANCE | up to 16 pulses | the comparator reads V(E1) - V(E2) with no current flowing; two agreeing reads give a 1 us pulse of half the current toward zero; stops when the sign flips or after 16 pulses |

The interphase, from the end of the cathodic current to the start of the anodic current, is
20 us.

## Parameters
Min and max are over the three corners and, where a row has them, the mismatch samples; typ
is at tt (the mean of the samples where there are several). The source says what was
simulated: the channel benches run the copier's extracted layout (capacitance only) with the
other blocks as schematics.

<!-- parameters -->
<!-- end of parameters -->

## Curves
![One pulse with decay on and off](pulse.png)

One biphasic pulse, code 48, 1 mA range, bench load, DECAY 10 and DECAY 0, tt; transistors
with the copier extracted, from `make pulse`.

![The copier's layout](copier_layout.png)

The copier as drawn by layout/copier.tcl (`make layout`), 0.070 mm2.
