# kulora

Kulora is a single-channel biphasic current-stimulator IP on SKY130 for implantable or
wearable neuromuscular stimulation. A current copier holds a 6-bit DAC's current on storage
gates; a sub-nanoamp leak from a current splitter drains one of them during each phase, so
the current decays as a quadratic fit to an exponential and the electrode voltage stays flat
through the phase. Around it: a cascoded 5 V H-bridge (100 uA or 1 mA full scale), a balance
comparator for active charge balancing and a SystemVerilog sequencer. Everything analog is
hand-written SPICE on sky130_fd_pr 1.8 V and g5v0d10v5 devices, simulated in ngspice; the
sequencer runs in ngspice through XSPICE d_cosim and Verilator.

    IREF ──► bias ──┬─► dac ──I_DAC──► copier (+ splitter) ──Icp──► hbridge ──► E1, E2 ──► load
                    │     ▲ D, EN         ▲ REP, A/B/C_ON, LEAK, REG, DECAY, ZERO         │
                    │     │               │              ▲ SRC_*, SNK_*, RANGE, MOFF      │
                    └─────┼───────────────┼──────────► comparator ◄── E1, E2 (balance) ───┘
                          │               │              │ cmp
    CLK, RST_N, TRIG, CODE, RANGE, DECAY, PW ─► sequencer ─► every control pin, through kit inverters

## Results

Figures from `make test` (`signoff run signoff/kulora.toml` and `signoff/copier.toml`) on
2026-12-21, run in the project's working tree; the clean-clone CI run gives the same figures
(fixed seeds). In the channel benches the copier is its extracted layout (capacitance only)
and the other blocks are schematic; the copier's own row is on its extraction alone.
Mismatch rows give the worst of 10 samples (linearity) or mean +-3 sigma of 30 (offset).
LSB is full scale / 64.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, function: first 5 us of the cathodic phase against 750 uA (channel) | +-5 % (tt), +-10 % | -1.04 % | -1.58 % | -0.63 % | met |
| residual after balance (channel) | +-50 mV | 1.52 mV | 1.53 mV | 1.56 mV | met |
| residual before balance (channel; printed, no row) | - | -0.06 mV | -0.04 mV | -0.03 mV | - |
| overhead power, code 48 cathodic phase (channel) | <= 0.4 mW, tt | 0.271 mW | - | - | met |
| least electrode voltage over a pulse (channel; project row) | >= -0.3 V | -0.009 V | -0.006 V | -0.011 V | met |
| flatness after the DECAY trim (flatness; the trim picks DECAY 10 at each corner, 2 runs) | <= 5 % (stretch 3 %) | 0.52 % | 0.81 % | 0.48 % | met, stretch met |
| headroom: droop from 2 V to 0.7 V, 4.5 V rail (compliance) | +-1 % | 0.13 % | 0.12 % | 0.14 % | met |
| leakage at code 0 right after code 63, 70 C (idle) | <= 50 nA | 12.9 nA | 12.5 nA | 13.3 nA | met |
| comparator offset, mean +-3 sigma of 30 (offset) | +-50 mV | 4.6 mV | 4.6 mV | 4.6 mV | met |
| residual plus offset (goal) | <= 50 mV | 6.2 mV | | | met |
| replication loop phase margin, least over codes 1..63 (loop) | >= 60 deg | 82.8 deg | 81.0 deg | 84.2 deg | met |
| INL, 100 uA range, 10 samples (linearity) | <= 0.5 LSB (stretch 0.3) | 0.30 | 0.38 | 0.21 | met; stretch missed at tt and ss_cold |
| DNL, 100 uA range (linearity) | <= 0.5 LSB | 0.15 | 0.22 | 0.11 | met |
| INL, 1 mA range (linearity) | <= 0.5 LSB (stretch 0.3) | 0.36 | 0.45 | 0.27 | met; stretch missed at tt and ss_cold |
| DNL, 1 mA range (linearity) | <= 0.5 LSB | 0.15 | 0.21 | 0.11 | met |
| code 0 to code 1 step, 1 mA range (linearity; project row) | +-0.5 LSB | -0.04 | -0.04 | -0.04 | met |
| code-1 pulse right after a code-0 pulse, first 5 us (channel_code1; project row) | +-10 % | 0.08 % | -0.46 % | 1.00 % | met |
| inputs changed in mid-pulse: amplitude, residual (channel_change; project rows) | +-5 %, +-50 mV | -1.02 %, 1.52 mV | -1.55 %, 1.53 mV | -0.62 %, 1.56 mV | met |
| copier_function: the drawn copier alone, extracted (copier, signoff/copier.toml) | +-5 % | 0.03 % | -0.06 % | 0.23 % | met |
| model_charge, sequencer and flow rows | - | - | - | - | not built yet (pending) |

The copier signs off alone (SIGNOFF PASS): DRC clean in Magic and KLayout, LVS matched,
70,100 um2, and its row copier_function met at the three corners; both planted faults
(a storage plate strapped to the wrong gate, a hold enable on the wrong array) are caught.
The whole channel's configuration ends in SIGNOFF OPEN: every row that fails is a part not
built yet, as signoff/pending lists. In a clean clone `.ci/run` took 1097 s of wall time and
135.7 CPU-minutes on 8 cores, with the same figures.

![The copier's layout](doc/copier_layout.png)

doc/copier_layout.png: the copier drawn by layout/copier.tcl (`make layout`).

![One pulse at typical](doc/pulse.png)

doc/pulse.png: one biphasic pulse at code 48 on the 1 mA range into 3.7 kOhm + 240 nF, with
DECAY 10 (the electrode voltage stays flat through each phase) and with DECAY 0 (it climbs
with the double layer's charge); extracted copier, other blocks schematic, tt, from
`make pulse`.

What is not met, and every part not built yet, stands in signoff/pending with its reason;
CI prints that list.

## Run it

On a fresh machine of this project's kind (the tools below are on it; `.ci/run` installs the
Debian packages the project uses):

    make pulse    # one biphasic pulse at typical: prints its figures, writes doc/pulse.png
    make test     # the measurement tests, `signoff run` on each configuration, the pending list

The project needs `signoff`, the sign-off command of this machine (`signoff help`): it
runs the benches at the corners and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is
on the pending list. Also used: ngspice 45 (with XSPICE and `vlnggen`), Verilator, Magic,
netgen and KLayout (the copier's layout), Icarus Verilog, tclsh with tcltest (every script
and test is Tcl), gnuplot (the plots) and the sky130A kit under $PDK_ROOT.

## Layout of the repository
- cells/: one block a file (bias, dac, copier with splitter, hbridge, comparator) and the
  top cell kulora.spice.
- layout/copier.tcl: the copier with its arrays, MIM storage and splitter, drawn in Magic
  Tcl from the kit's device generators (`make layout` writes build/copier.gds).
- rtl/: the sequencer (sequencer.sv), the code-to-region decode (kulora_pkg.sv) and the
  d_cosim wrapper (kulora_seq.sv).
- benches/: the sign-off benches (plain ngspice decks; flatness.tcl is the DECAY trim search;
  measure.tcl computes INL, DNL, flatness and the comparator's offset; pulse.tcl draws
  doc/pulse.png with gnuplot; loop.sp is the replication loop's Tian probe; copier.sp the
  drawn copier's own bench), benches/blocks/ the blocks' development benches and the
  crossings (`make crossings`), benches/drivers/ the linearity bench's driver, balance.toml
  and balance.tcl the balance record (`make balance`).
- signoff/: kulora.toml (cells, benches, settings, the project's own rows), copier.toml
  (the drawn copier, kind analog, with its two planted faults), the unchanged locked limits
  kulora.limits.toml and copier.limits.toml, and pending.
- tests/: tests of the project's own measurements (tcltest), tests/cases/ their inputs,
  tests/faults/ the planted faults.
- doc/: design.md (the design and its departures from the plan), failures.md (each design
  failure with cause and fix), design_review.rst (the review table), datasheet_inputs.md
  (each block's ports and budget lines and each bench's figures, for the datasheet),
  crossings.md, balance.md, pulse.png and copier_layout.png.
