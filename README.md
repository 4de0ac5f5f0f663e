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

RESULTS_TABLE

Every figure above names its run. "Schematic" means the transistor netlists of cells/ with
junction areas and estimated wire loads, no layout: the copier's layout is not drawn yet.
What is not met, and every part not built yet, stands in signoff/pending with its reason;
CI prints that list.

## Run it

On a fresh machine of this project's kind (the tools below are on it; `.ci/run` installs the
Debian and Python packages the project uses):

    make pulse    # one biphasic pulse at typical: prints its figures, writes docs/pulse.png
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
- docs/: design.md (the design and its departures from the plan), failures.md (each design
  failure with cause and fix), review.md (the plan's review findings and what shows them
  handled), pulse.png; doc/design_review.rst (cases from a second reading of the plan).
