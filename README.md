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

Schematic figures from `make test` (`signoff run signoff/kulora.toml`) in a clean clone on
2026-12-20; each bench is named by its row (benches/). Mismatch rows give the worst of 10
samples (linearity) or mean +-3 sigma of 30 (offset). LSB is full scale / 64.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, function: first 5 us of the cathodic phase vs 750 uA (channel) | +-5 % (tt), +-10 % | -0.83 % | -1.68 % | -0.24 % | met |
| residual after balance (channel) | +-50 mV | 1.05 mV | -0.30 mV | -0.95 mV | met |
| overhead power, code 48 cathodic phase (channel) | <= 0.4 mW, tt | 0.238 mW | - | - | met |
| least electrode voltage over a pulse (channel; project row) | >= -0.3 V | -0.009 V | -0.084 V | -0.087 V | met |
| flatness after the DECAY trim (flatness; trim picks DECAY 11 at each corner) | <= 5 % (stretch 3 %) | 0.36 % | 0.24 % | 0.19 % | met, stretch met |
| headroom: droop from 2 V to 0.7 V, 4.5 V rail (compliance) | +-1 % | 0.12 % | 0.16 % | 0.17 % | met |
| leakage at code 0 right after code 63, 70 C (idle) | <= 50 nA | 16.5 nA | 17.3 nA | 16.9 nA | met |
| comparator offset, mean +-3 sigma of 30 (offset) | +-50 mV | 4.6 mV | 4.6 mV | 4.6 mV | met |
| INL, 100 uA range, 10 samples (linearity) | <= 0.5 LSB (stretch 0.3) | 0.38 | 0.36 | 0.40 | met; stretch missed |
| DNL, 100 uA range (linearity) | <= 0.5 LSB | 0.43 | 0.19 | 0.31 | met |
| INL, 1 mA range (linearity) | <= 0.5 LSB (stretch 0.3) | 0.46 | 0.88 | 0.27 | missed at ss_cold (pending) |
| DNL, 1 mA range (linearity) | <= 0.5 LSB | 0.46 | 0.92 | 0.16 | missed at ss_cold (pending) |
| code 0 to code 1 step, 1 mA range (linearity; project row) | +-0.5 LSB | -0.46 | -0.88 | -0.10 | missed at ss_cold (pending) |
| inputs changed in mid-pulse: amplitude, residual (channel_change; project rows) | +-5 %, +-50 mV | -0.75 %, 1.39 mV | -1.38 %, -1.22 mV | 0.04 %, 1.30 mV | met |
| replication_pm, model_charge, sequencer and flow rows | - | - | - | - | not built yet (pending) |

![One pulse at typical](doc/pulse.png)

doc/pulse.png: one biphasic pulse at code 48 on the 1 mA range into 3.7 kOhm + 240 nF, with
DECAY 11 (the electrode voltage stays flat through each phase) and with DECAY 0 (it climbs
with the double layer's charge); schematic, tt, from `make pulse`.

Every figure above names its run. "Schematic" means the transistor netlists of cells/ with
junction areas and estimated wire loads, no layout: the copier's layout is not drawn yet.
What is not met, and every part not built yet, stands in signoff/pending with its reason;
CI prints that list.

## Run it

On a fresh machine of this project's kind (the tools below are on it; `.ci/run` installs the
Debian and Python packages the project uses):

    make pulse    # one biphasic pulse at typical: prints its figures, writes doc/pulse.png
    make test     # the measurement tests, `signoff run` on each configuration, the pending list

The project needs `signoff`, the sign-off command of this machine (`signoff help`): it
runs the benches at the corners and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is
on the pending list. Also used: ngspice 45 (with XSPICE and `vlnggen`), Verilator, Python 3
with pytest, NumPy and matplotlib, and the sky130A kit under $PDK_ROOT.

## Layout of the repository
- cells/: one block a file (bias, dac, copier with splitter, hbridge, comparator) and the
  top cell kulora.spice; tools/gen_dac.py writes cells/dac.spice.
- rtl/: the sequencer (sequencer.sv), the code-to-region decode (kulora_pkg.sv) and the
  d_cosim wrapper (kulora_seq.sv).
- benches/: the sign-off benches (plain ngspice decks; flatness.py is the DECAY trim search;
  measure.py computes INL, DNL, flatness and the comparator's offset), benches/blocks/ the
  blocks' development benches, benches/drivers/ the linearity bench's driver.
- signoff/: kulora.toml (cells, benches, settings, the project's own rows), the unchanged
  locked limits kulora.limits.toml, and pending.
- tests/: tests of the project's own measurements.
- doc/: design.md (the design and its departures from the plan), failures.md (each design
  failure with cause and fix), review.md (the plan's review findings and what shows them
  handled), pulse.png; doc/design_review.rst (cases from a second reading of the plan).
