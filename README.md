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

The table is the last clean-clone CI run's (`make test`, that is `signoff run` on
signoff/kulora.toml and signoff/copier.toml): each corner's figure, and the worst of its
mismatch samples where the row has them. In the transistor benches the copier is its
extracted layout (capacitance only) and the other blocks are schematic; model_charge sets the
Verilog-A model against those transistors; the logic rows are the RTL in Icarus, and the flow
rows the routed sequencer. LSB is full scale / 64. The datasheet (doc/datasheet.md) gives
min, typical and max of every row from the same run, with its conditions.

<!-- results -->
<!-- end of results -->

@STATUS@

![One pulse at typical](doc/pulse.png)

doc/pulse.png: one biphasic pulse at code 48 on the 1 mA range into 3.7 kOhm + 240 nF, with
DECAY 10 (the electrode voltage stays flat through each phase) and with DECAY 0 (it climbs
with the double layer's charge); extracted copier, other blocks schematic, tt, from
`make pulse`.

What is not met stands in signoff/pending with its reason; CI prints that list.

## Run it

On a fresh machine of this project's kind (the tools below are on it; `.ci/run` installs the
Debian packages the project uses):

    make pulse    # one biphasic pulse at typical: prints its figures, writes doc/pulse.png
    make test     # the project's own tests, `signoff run` on each configuration, the pending list

The project needs `signoff`, the sign-off command of this machine (`signoff help`): it
runs the benches at the corners and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is
on the pending list. Also used: ngspice 45 (with XSPICE and `vlnggen`), Verilator, Magic,
netgen and KLayout (the copier's layout), OpenVAF (the model), Icarus Verilog 13 (the logic
bench), OpenROAD-flow-scripts under $FLOW_HOME (the sequencer's flow), tclsh with tcltest and
tcllib (every script and test is Tcl), gnuplot (the plots) and the sky130A kit under
$PDK_ROOT.

## Layout of the repository
- cells/: one block a file (bias, dac, copier with splitter, hbridge, comparator) and the
  top cell kulora.spice.
- layout/copier.tcl: the copier with its arrays, MIM storage and splitter, drawn in Magic
  Tcl from the kit's device generators (`make layout` writes build/copier.gds).
- rtl/: the sequencer (sequencer.sv), its package (kulora_pkg.sv) and the d_cosim wrapper
  (kulora_seq.sv).
- model/kulora.va: the channel's Verilog-A model (`make model`).
- flow/: the sequencer through the stock OpenROAD flow (flow.tcl, config.mk, constraint.sdc).
- benches/: the sign-off benches. Plain ngspice decks, and Tcl for the rest: flatness.tcl
  (the DECAY trim search), measure.tcl (INL, DNL, flatness, the comparator's offset),
  model.tcl (the model against the transistors), logic.tcl with benches/logic/ (the
  sequencer's testbench and reset test), pulse.tcl (doc/pulse.png). benches/model/ holds the
  model's decks and the record over loads (`make decay-loads`), benches/blocks/ the blocks'
  development benches and the crossings (`make crossings`), benches/drivers/ the linearity
  bench's driver, balance.toml and balance.tcl the balance record (`make balance`).
- tools/: datasheet.tcl writes the datasheet's parameter table and this page's results from a
  signoff run, and linearity_plot.tcl draws doc/linearity.png (`make datasheet`).
- signoff/: kulora.toml (cells, benches, settings, the project's own rows, two planted
  faults), copier.toml (the drawn copier, kind analog, with its two planted faults), the
  unchanged locked limits kulora.limits.toml and copier.limits.toml, and pending.
- tests/: tests of the project's own measurements and scripts (tcltest), tests/cases/ their
  inputs, tests/faults/ the planted faults.
- doc/: datasheet.md, design.md (the design and its departures from the plan), failures.md
  (each design failure with cause and fix), design_review.rst (the review table),
  crossings.md, balance.md, decay_loads.md and the plots.
