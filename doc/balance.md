# Charge balance over mismatch

The residual is read as V(E1) - V(E2) with no current flowing, 3 us after the anodic phase
ends (before balance) and 0.5 us before BUSY falls (after balance). Code 48, 1 mA range,
DECAY 10, 100 us phases, bench load 3.7 kOhm + 240 nF. The table is from `make balance`
(schematic copier and blocks, tt, the nominal run and 10 mismatch samples with signoff's fixed seeds, run on 2026-12-21); the
generator is benches/balance.tcl and the table is doc/balance_table.md.

| Run | Before balance (mV) | After balance (mV) |
|---|---|---|
| tt | 0.01 | 1.59 |
| tt_sample_1 | -0.17 | 1.42 |
| tt_sample_2 | -0.36 | 1.22 |
| tt_sample_3 | -0.12 | 1.47 |
| tt_sample_4 | 0.49 | -2.59 |
| tt_sample_5 | 0.12 | 1.70 |
| tt_sample_6 | 0.23 | 1.81 |
| tt_sample_7 | 0.17 | 1.79 |
| tt_sample_8 | -0.23 | 1.38 |
| tt_sample_9 | -0.65 | 2.50 |
| tt_sample_10 | -0.83 | -2.40 |
| largest magnitude | -0.83 | -2.59 |

Before balance the two phases already match within 0.9 mV, because both phases share the
output mirror and array MC, and MA and MB differ only by their mismatch. One balance pulse
moves the load by about 1.6 mV, so balance ends within one step of the comparator's own
trip point, and the trip point sits a few millivolts off zero in some samples (the offset
row's 3-sigma figure is 4.6 mV). After balance the residual is therefore larger than before
in these runs, yet within 2.6 mV against the specification's 50 mV. Balance earns its place
when a phase mismatch or a leak exceeds a few steps, which these runs do not show.
