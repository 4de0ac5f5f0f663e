# Review table: the plan's findings R1 to R11

Each finding of the plan's design review (the plan's own record, R1 to R11), the row, test or
run that shows it handled in this design, and its status now. "Schematic, tt" means the
bench was run on the schematic at the typical corner with `signoff sim`; the corners are run
by `signoff run` in CI, whose figures and misses stand in signoff/pending.

| # | Finding | Handled by | Shown by | Status |
|---|---|---|---|---|
| R1 | Replication switch can't pass the stored gate at ss_cold | transmission-gate replication and dummy switches in cells/copier.spice | replication_pm (loop bench, not built yet); linearity at ss_cold in CI | open: the loop bench is pending; switch overdrive at the extremes not yet printed |
| R2 | Four regions can't hold 0.30..0.46 V | five one-hot regions (REG[4:0]); decode in rtl/kulora_pkg.sv (codes 1-2, 3-5, 6-12, 13-28, 29-63) | copier development bench: 0.30..0.45 V over each region at tt (0.28..0.42 V at ss_cold, 0.33..0.51 V at ff_hot); linearity rows (100 uA range met at every corner: INL <= 0.40 LSB) | partly: the window holds at tt only; the DECAY trim absorbs the corners (flatness 0.19..0.36 %, trim at DECAY 11) |
| R3 | Copier node window at both extremes; 5 V cascode from VDDH | the copier's 5 V output cascodes take their gate from a VSS-referred replica (VB5) | copier bench: IN at 0.83..0.97 V in replication, below VDD - 0.5 V at ss_cold; linearity and compliance at ss_cold and ff_hot in CI | shown at block level; corner rows in CI |
| R4 | Cold output stage at each phase start | dump path: WARM_C / WARM_A states steer the held current into the dump for 1 us before each phase; VC reservoir 29.6 pF MIM with a 15 uA branch | function_tt and function (channel.amp_err_pct, first 5 us): -0.83 % tt, -1.68 % ss_cold, -0.24 % ff_hot (schematic, signoff run) | met at code 48; open at code 1 on the 1 mA range after code 0 or a long idle: the mirror's gate starts at VDDH and code 1's current needs over 10 us to bring it down (doc/failures.md, 20; signoff/pending, inl_1m) |
| R5 | DAC restart inside replication | PREPARE state (4 us, DAC on, units in the dump) before REPLICATE; the interphase starts the DAC 2 us before its replication | dac bench: 3e-5 LSB 3 us after EN (tt); function rows; residual -0.95..1.05 mV over the corners | met |
| R6 | Inputs not captured at a pulse's start | the sequencer registers CODE, RANGE, DECAY, PW on an accepted TRIG; TRIG ignored while BUSY; PW = 0 gives no pulse | the project rows inputs_registered and inputs_registered_residual (channel_change bench: inputs changed in mid-pulse): -1.38..0.04 % and -1.22..1.39 mV over the three corners (schematic) | met |
| R7 | Balance adds charge when the comparator never flips | at most 16 pulses; comparator on for the whole BALANCE; two-flop synchroniser; a direction only from two agreeing reads; a read time-out ends BALANCE | residual row; a stuck-comparator case in the logic bench (not built yet) | partly: the logic bench is pending |
| R8 | An electrode driven below ground at a handover | make before break (MBB_C, MBB_A states and the balance pulse's five steps); the comparator's inner inputs tied to VSS while its switches are open | the project row electrode_min (channel.emin_v >= -0.3 V): -0.087 V worst, at ff_hot (schematic) | met |
| R9 | Nothing ends a phase without the clock | two-flop synchronisers; binary state encoding whose unused codes decode to IDLE | logic bench's illegal-state case (not built yet); the clock-independent time-out is beyond the specification | open: logic bench pending |
| R10 | Compliance bench had no DAC | every bench that replicates holds the DAC: compliance, flatness and channel run the whole top cell with the sequencer; linearity the whole top cell with a bench driver | the bench decks (benches/) | handled |
| R11 | Full scale and the linearity bench against headroom and CI time | linearity reads each code into a bench source at VDDH - 2 V; bench time budgets: no clock in the linearity run, bisection trim search of at most 6 runs | CI's wall time printed by .ci/run: about 66 minutes on 8 cores | partly: the linearity bench has no clock and two edges a code, but 60 mismatch runs at reltol 1e-4 still take 50 minutes (signoff/pending, ci_time) |
