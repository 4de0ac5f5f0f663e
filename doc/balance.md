# Charge balance over mismatch

The residual is read as V(E1) - V(E2) with no current flowing, 3 us after the anodic phase
ends (before balance) and 0.5 us before BUSY falls (after balance). Code 48, 1 mA range,
DECAY 11, 100 us phases, bench load 3.7 kOhm + 240 nF. The table is from `make balance`
(schematic, tt, the nominal run and 10 mismatch samples with signoff's fixed seeds); the
generator is benches/balance.tcl and the table is doc/balance_table.md.

| Run | Before balance (mV) | After balance (mV) |
|---|---|---|
| tt | -0.14 | 1.41 |
| tt_sample_1 | -0.54 | 1.00 |
| tt_sample_2 | 1.23 | 4.37 |
| tt_sample_3 | -0.17 | 1.47 |
| tt_sample_4 | -1.02 | 0.58 |
| tt_sample_5 | -0.21 | 1.45 |
| tt_sample_6 | 0.21 | -1.45 |
| tt_sample_7 | 0.22 | 3.45 |
| tt_sample_8 | -1.08 | 0.52 |
| tt_sample_9 | -0.64 | -2.10 |
| tt_sample_10 | 0.07 | -1.53 |
| largest magnitude | 1.23 | 4.37 |

Before balance the two phases already match within 1.3 mV, because both phases share the
output mirror and array MC, and MA and MB differ only by their mismatch. One balance pulse
moves the load by about 1.6 mV, so balance ends within one step of the comparator's own
trip point, and the trip point sits a few millivolts off zero in some samples (the offset
row's 3-sigma figure is 4.6 mV). After balance the residual is therefore larger than before
in these runs, yet within 4.4 mV against the specification's 50 mV. Balance earns its place
when a phase mismatch or a leak exceeds a few steps, which these runs do not show.
