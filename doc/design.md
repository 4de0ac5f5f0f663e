# Kulora: the design, and where it departs from the plan

The plan is the project's architecture record (blocks, ports, sequence and budgets); this
page says what was built and why it differs where it does. The reasons for the sizes stand
beside the devices in each block's file under cells/; the ports, timelines and budget lines
are in the datasheet, doc/datasheet.md.

## Blocks as built
| Block | File | Devices (flattened) | What it is |
|---|---|---|---|
| bias | cells/bias.spice | 26 | IREF (10 uA) mirrored to the DAC (10 uA, cascoded, within 2%), comparator (5 uA), splitter (1 uA), copier replica (2 uA) and the H-bridge's VDDH-referred cascode bias (15 uA through a 5 V cascode) |
| dac | cells/dac.spice | about 160 | 63 PMOS unit sources (one instance each, three 2.5/8 um fingers), cascoded, steered to OUT or a diode-connected NMOS dump; LSB = IB x 3/32 |
| copier | cells/copier.spice | about 180 | three equal arrays MA, MB, MC of five region sizes each, every region with its own 1.8 V cascode; transmission-gate replication switches with half-size dummies, low-Vt on the storage-gate side; 1.4 pF MIM on each storage gate; 5 V NMOS output cascodes from a VSS-referred replica, and a dump cascode an array that holds an idle array's drain at its hold voltage |
| splitter | cells/splitter.spice (inside the copier) | about 60 | MOS current splitter of IS = 1 uA: I_leak = DECAY x about 0.12 nA |
| hbridge | cells/hbridge.spice | about 220 | cascoded 5 V PMOS mirror, 1:2.5 or 1:25 (one or ten segments), three steering cascodes a segment (E1, E2, dump), 29.6 pF MIM reservoir on the cascode bias, 5 V NMOS sinks, 1.8 V to VDDH level shifters that a VDD-absent detector on VDDH sets to IDLE's state |
| comparator | cells/comparator.spice | 24 | PMOS pair for a common mode at VSS, NMOS mirror load, second stage and inverters; 5 V NMOS isolation switches, inner inputs at VSS while off |
| sequencer | rtl/sequencer.sv (+ rtl/kulora_pkg.sv, rtl/kulora_seq.sv) | logic | the pulse's states, PW counters, synchronisers, the code-to-region decode; in ngspice through d_cosim (Verilator) |
| top | cells/kulora.spice | 31 output inverters | the blocks, the sequencer's bridges and the control buffers |

## Sequence as built (1 us clock)
| State | Cycles | What happens |
|---|---|---|
| IDLE | - | E1, E2 to VSS, source off, DAC off, copier holds; ZERO high while the registered code is 0 |
| PREPARE | 4 | DAC on, every unit into its dump (D = 0); ZERO and the region follow the captured code one cycle after capture; a captured PW of 0 returns to IDLE |
| REPLICATE | 16 | D = CODE, all three arrays replicate |
| WARM_C | 1 | MA + MC hold and drive; the source flows into the dump (the mirror is warm); the DAC stays on into the IN park while the storage gates are released |
| MBB_C | 1 | source steered to E2 while E2's sink is still closed |
| CATHODIC | PW | E2's sink opens: current into E2; MA's gate leaks |
| INTER | 18 | source to the dump, E1 to VSS, E2 floats; DAC on with D = 0 for 2, then D = CODE and replication for 16 |
| WARM_A | 1 | MB + MC into the dump; the DAC stays on into the IN park |
| MBB_A | 1 | source steered to E1 while E1's sink is still closed |
| ANODIC | PW | the sinks swap: current into E1; MB's gate leaks |
| BALANCE | <= 16 pulses | MC alone; E2 to VSS, E1 floats; comparator on throughout; the first sample read is taken 4 us after the comparator is enabled (the synchroniser's two cycles counted), and two agreeing reads a cycle apart choose a 1 us pulse toward zero (five steps, make before break); stops when the agreed sign flips, after 16 pulses, or when no two reads agree within 9 reads |

The electrical interphase (from the cathodic current's end to the anodic current's start) is
INTER + WARM_A + MBB_A = 20 us. Each phase delivers current for PW us, after one microsecond
into the closed sink (the same in both phases).

The pins are captured at the third rising clock edge after TRIG rises, the edge at which BUSY
rises. CODE, RANGE, DECAY and PW must therefore be stable from TRIG's rise until BUSY is high.
The capture registers are enabled by the synchronised TRIG edge alone, and PREPARE refuses a
captured PW of 0, so a pin that moves at the capture edge gives either no pulse or a pulse
whose registers agree with one another.

## Departures from the plan, and why
1. **REPLICATE is 16 us, and the interphase replicates for its last 16 us** (plan: 4 us).
   After reset or a code-0 pulse the storage gates start at VSS, and code 1's 0.31 uA an
   array needs several microseconds to reach the threshold (doc/design_review.rst, case 1).
   Interphase is still 20 us; the DAC gets 2 us before its replication there (it settles
   within 0.1 LSB in under 3 us, and the loop tracks it through the replication).
2. **The output mirror's gate is switched to VDDH while the registered code is 0** (the
   H-bridge's MOFF pin, driven by the sequencer's ZERO): a previous pulse's charge on the
   mirror gate would otherwise reach the load (doc/design_review.rst, case 2).
3. **MC stores on MIM, like MA and MB** (plan: a MOS capacitor). The kit's thin-oxide MOS
   capacitor draws 1.2 pA (tt) to 7 pA (ff_hot) from its gate: 0.44% droop in 250 us at tt,
   against a 0.1% budget (doc/failures.md, 11).
4. **The copier selects its region by switching each region's own cascode**, not by
   switching the memory gates, and its three 5 V output cascodes are also its hold switches;
   the memory drain stays at 0.33..0.39 V in every region.
5. **The sequencer's input pins enter its bridges directly**, without a kit-device buffer:
   those buffers cost about 50 simulator time points a clock edge (doc/failures.md, 15).
   Every output still leaves its bridge (2 ns edges) through a kit inverter to the block pin.
6. **Segments 1..9 of the output mirror are one multi-finger instance**, and each DAC unit
   one three-finger instance: the same area (the same mismatch spread) in fewer simulated
   devices.
7. **Code 0 takes region 0**, and its storage gates sit at VSS (ZERO), as the plan says.
8. **The DAC stays on through WARM_C and WARM_A**, the first cycle of hold. With the drawn
   copier's wiring its switch controls take up to a few nanoseconds, and a DAC turned off at
   the edge that ends replication pulled IN, and the storage gates behind the still-closing
   diode switches, down by 21 mV (doc/failures.md, 29). The DAC's current goes to the IN
   park for that cycle.
9. **The copier has a port INS** for the diode switches' side of IN, tied to IN in the top
   cell, so the loop bench can open the replication loop at one point. Each array also has
   a dump cascode to VDD that carries its current while another array drives, so its drain
   stays at the hold voltage (doc/failures.md, 33). The diode switches are low-Vt
   transmission gates for the loop's phase margin at ss_cold (doc/failures.md, 36). The replica that
   sets VB5, the 5 V cascodes' gate, runs at four times the output cascodes' current
   density at code 63, so the region cascodes stay saturated in hold over mismatch
   (doc/failures.md, 41).
10. **The H-bridge precharges its output mirror's gate while PRE is high** (PREPARE,
   REPLICATE and INTER) to where the input diode carries about 0.4 uA, just under code 1's
   current, so both phases of code 1 after code 0 or a long idle start at once
   (doc/failures.md, 21 and 72). In IDLE the precharge is off and the segments' gates park at
   VDDH, as at code 0, so IDLE after a pulse draws what IDLE after reset does
   (doc/failures.md, 73). Its dump line is on whenever neither electrode line is, so the
   segments' drain node never floats (doc/failures.md, 35).
11. **The sequencer counts a TRIG edge only after TRIG was seen low after reset**, and it
   registers ZERO and the region from the captured code. The inputs CODE, RANGE, DECAY and
   PW must be stable from the rising edge of TRIG until three clock cycles (3 us) after it,
   when they are captured.
12. **The H-bridge parks its 5 V side while VDD is absent.** The plan had the level shifters
   alone, whose outputs float near VDDH/2 without VDD, so the slow-fall buffers drew 0.52 to
   1.07 mA from VDDH and the lines sat half on (the design review, S2). A detector on VDDH
   (hb_absent) holds its output OFF at VDDH until VDD passes about 1.2 V, and OFF sets each
   level shifter to IDLE's state through one 5 V NMOS on the side that the line needs, while
   OFFB turns the shifter's inputs off (doc/failures.md, 64). The detector's pull-up is a
   long PMOS stack with its gates on VDD, strong while VDD is absent and about 0.2 uA once it
   is up.
13. **Separate cathodic and anodic leak codes.** DECAYA is captured with the other inputs, and
   the splitter takes it one cycle into INTER, while its leak flows into the park. The rest of
   INTER covers the splitter's settling: 19 us after the change at most 0.99 % of a step from
   0 to 15 or back is missing (leak_step, ff_hot), against the plan's 2 %.
14. **The balance count is arithmetic, and comes as one open-loop pulse.** The plan had a table
   of about 80 % of the phases' charge difference in 1 us pulses. The sequencer instead forms
   the difference from DECAY, DECAYA and PW by a right-shift multiply after capture (no table,
   so no generator), and gives 33/2^33 of it (90.9 %) as one pulse whose sink stays open for
   as many microseconds as the count. Separate 1 us pulses each short the load through both
   sinks for four cycles, and 47 of them at PW 200 us cost 282 us of balance and a whole-channel
   run of 25 CPU-minutes; one long pulse takes 138 us of balance in all and 6 CPU-minutes. With
   one pulse the load loses less through the sinks, so the share rose from 80 % to 90.9 %,
   which leaves the comparator 17 to 23 mV at PW 200 to 255 in the logic bench's model, within
   its 16 pulses. The count assumes the bench load's trim (tau' = 8880 us / DECAY) and does not
   follow the corner; the comparator takes up the rest, in either direction.
15. **The model's overdrive is fitted at the code it is judged at.** Region 3's overdrive does
   not follow the square law from code 20 to code 24 (doc/failures.md, 68), so the model
   holds at the codes where a copier run fits it, 48 and 24, and is not scaled within a region.
16. **IDLE shows the blocks what reset leaves.** The plan kept the captured registers on the
   blocks' pins between pulses, and the copier held its last code. The held storage gates and
   the registered RANGE, region and DECAY leak differently from their reset values, which left
   IDLE after a pulse 0.036 uW above IDLE after reset at ff_hot even with the mirror parked
   (doc/failures.md, 74). In IDLE the sequencer now drives ZERO high (storage gates at VSS,
   mirror gates at VDDH), the smallest region, RANGE 0 and DECAY 0, and a pulse's capture sets
   them again 20 us before its first phase. Every pulse replicates from storage gates at VSS,
   which REPLICATE's 16 us cover down to code 1. The H-bridge's own IDLE park (the idle gate,
   LINK and the forced RANGEB of failures 73 and 74) came first and is now redundant with
   ZERO and RANGE 0 in IDLE. It stays in the netlist of the CI run of commit f918a60, because
   removing it moves every later mismatch draw and so the INL samples that signoff/pending
   quotes; it should go with the next whole run.

## Replication loop
In replication each array is a diode through its two switches. The DAC's current charges
IN, the memory's drain current returns to IN through its cascode and the drain switch, and
the diode switch (INS to G) carries no DC current. IN is an integrating node, and each
storage gate (about 2.25 pF) sits behind its diode switch's resistance, which gives the
loop its second pole.

benches/loop.sp opens the loop at the copier's INS port, which the top cell ties to IN,
with Tian's loop-gain probe in an AC run. The bias, DAC, H-bridge and comparator around the
copier are the real cells, with the controls of REPLICATE. The bench runs the lowest and
highest code of each region and prints the least phase margin (pm_deg), the least gain
margin and the highest unity-gain frequency, with each code's figures beside them.

The first run gave 74 deg at tt and 40 deg at ss_cold, both at code 63 (doc/failures.md,
36). At the top of each region the storage gate sits at 0.9 to 1.0 V, where a standard-Vt
transmission gate on a 1.62 V rail is near 1 MOhm. The diode switches and their dummies
are now low-Vt transmission gates of the same size. We kept the size, because a wider
switch would inject more charge and the loop no longer needs it.

| Corner | Least phase margin | Least gain margin | Unity gain, code 63 |
|---|---|---|---|
| tt | 83.1 deg (code 63) | 20.9 dB | 4.4 MHz |
| ss_cold | 81.6 deg (code 63) | 20.8 dB | 4.7 MHz |
| ff_hot | 84.0 deg (code 63) | 21.3 dB | 3.9 MHz |

These are schematic figures from `signoff sim signoff/kulora.toml loop --corner CORNER`.
Replication still settles within the sequencer's 16 us and the switch's charge stays
small. In copier_unit (codes 1, 12, 13, 48 and 63, replicated from storage gates at VSS)
the held current 10 us into the phase is within 0.13 LSB of two thirds of the current
measured in replication at tt, ss_cold and ff_hot, as it was with the standard-Vt switches
(0.126 LSB at code 48, tt). Over 250 us of hold MC drifts by -0.002 % (tt), -0.035 %
(ss_cold) and +0.016 % (ff_hot), against a 0.1 % budget.

## Flatness trim and simulator accuracy
benches/flatness.tcl trims DECAY at each corner. Each run is the top cell with its sequencer,
one 200 us cathodic phase at code 48 on the 1 mA range into 3.7 kOhm + 240 nF, read from
10 to 200 us into the phase. The search starts at DECAY 10 and brackets the sign change of
Ve(200 us) - Ve(10 us). Each probe is where a straight line through the known slopes
crosses zero, or the middle of the bracket where that guess could overrun the budget of
six runs. The flatter of the two codes around the sign change is kept. The slope is close
to linear in DECAY, and two runs were enough at tt, ss_cold and ff_hot.

The phase ends on the clock edge 200 us after E2's sink opens, and the source leaves E2
within a few nanoseconds of it (the CI run's records at the three corners show Ve starting to
move 0.2 to 0.8 ns after the edge). The last reading is therefore taken
50 ns before that edge, at 199.95 us. At tt this moved the figure from 0.5245 % to 0.5244 %
(`signoff sim signoff/kulora.toml flatness --corner tt`, extracted copier).

The trim reads a small difference. At the right code the electrode voltage (about 2.75 V)
moves by a few tens of millivolts over 190 us, while the storage gate GA falls by about
95 mV at 0.5 mV/us, roughly 10 uV a time step. We ran DECAY 11 on the extracted copier at
tt (TRIG at 5 us, run to 236 us) at each setting below.

| reltol | bypass | Largest step | Ve(200 us) - Ve(10 us) | GA over the reading | CPU |
|---|---|---|---|---|---|
| 1e-3 | on | 0.1 us | +60.19 mV (+2.180 %) | -78.41 mV | 52 s |
| 1e-4 | on | 0.1 us | -7.36 mV (-0.267 %) | -89.11 mV | 59 s |
| 1e-5 | on | 0.1 us | -26.81 mV (-0.973 %) | -92.37 mV | 80 s |
| 1e-3 | off | 0.1 us | -33.80 mV (-1.227 %) | -93.53 mV | 56 s |
| 1e-3 | off | 0.5 us | -33.80 mV (-1.227 %) | -93.53 mV | 57 s |
| 1e-4 | off | 0.1 us | -33.80 mV (-1.227 %) | -93.54 mV | 74 s |
| 1e-5 | off | 0.1 us | -33.80 mV (-1.227 %) | -93.54 mV | 73 s |
| 1e-5 | off | 0.05 us | -33.80 mV (-1.227 %) | -93.54 mV | 94 s |

The row at reltol 1e-5 with bypass on was run in the trim's shorter run (below), in which
the same code reads -33.80 mV with bypass off.

Bypass is what matters. With it on, ngspice reuses a device's last evaluation while its
terminal voltages move by less than the tolerance, and the leak's slow ramp on GA comes out
short, so the electrode voltage rose where it really falls. With bypass off, every reltol
from 1e-3 to 1e-5 and every largest step from 0.05 to 0.5 us give the same Ve to within
0.01 mV. The trim runs therefore keep the default reltol and set bypass off, the cheapest
converged setting (about 10 % more CPU than with bypass on). The schematic copier behaves
the same way: its DECAY 10 run reads +35.68 mV with bypass on and -54.83 mV with bypass off
at reltol 1e-3 and at 1e-5.

Each run also starts its pulse 2 us earlier (TRIG at 3 us, with reset released at 2 us)
and ends 1.5 us after the reading at 200 us, at 229 us instead of 236 us. The DECAY 11 run
gives the same -33.80 mV in the shorter run.

| Corner | Copier | DECAY | dev_pct | Runs | CPU of the search |
|---|---|---|---|---|---|
| tt | extracted | 10 | 0.650 % | 2 | 117 s |
| ss_cold | extracted | 11 | 0.916 % | 2 | 108 s |
| ff_hot | extracted | 10 | 0.645 % | 2 | 97 s |
| tt | schematic | 9 | 0.253 % | 2 | 88 s |

These come from `signoff sim signoff/kulora.toml flatness --corner CORNER` (with
`--schematic` for the last row). Before the change the tt search (extracted) took four runs
and 177 s (44 s a run) and picked DECAY 12 at 0.559 %. A run now takes about 50 to 58 s.
CPU times are those of the whole command, taken on the shared machine while other
simulations ran.

The channel bench was run at tt in three settings. The residual after balance reads
1.351 mV at the project's setting (bypass on, default reltol), 1.412 mV with bypass off and
1.410 mV at reltol 1e-4 with bypass off, and the residual before balance -0.248, -0.172
and -0.174 mV.
The start of the cathodic phase (amp_err_pct) moves from -0.954 % to -1.080 %. The
residual moves by 0.06 mV. A channel run took 115 s of CPU at tt with bypass on, 109 s with
it off and 130 s at reltol 1e-4 with it off (`signoff sim signoff/kulora.toml channel
--corner tt`, extracted copier). A linearity run showed the same on the held gates
(doc/failures.md, 40), so every bench of both configurations now runs with bypass off.

The figures in the table above predate the VB5 replica's resize (doc/failures.md, 41). In
the clean-clone CI run after it the trim picks DECAY 10 at every corner, with 0.52 % (tt),
0.81 % (ss_cold) and 0.48 % (ff_hot), two runs each, extracted copier.

## Sequencer testbench
benches/logic/sequencer_tb.sv drives the d_cosim wrapper (kulora_seq), so the vector map and the
complemented outputs are checked along with the sequencer. Around it, benches/logic/channel_model.sv
is a real-valued model of the channel on the bench load, stepped every 50 ns: replication stores
I0/2 on each array from the DAC code and range that the sequencer drives, a leaking array follows
I0/2 (1 - t/tau')^2 with tau' = 888 us x 10 / DECAY, the load is 3.7 kOhm and 240 nF between E1 and
E2, and a closed sink holds its electrode at VSS. The comparator reads V(E1) - V(E2) with an
offset (2 mV unless a case sets it). After it is enabled it shows the wrong sign for 1 us (3 us in
one case), and after a balance pulse it holds the level that the pulse forced for the same time.
Array B stores 2% more than A and C, so each pulse leaves a residual for balance to remove.

The expected timeline is written from the sequence table, not from the RTL's counters. It is
compared with every control output once a cycle, and the registered outputs (ZERO, region, DECAY,
RANGE) are compared with the pins at the capture edge. Throughout each run the bench also checks
these points:
- one steering path at most, and a source reaches an electrode only while that electrode's sink
  is closed, with one sink always closed;
- no electrode below -0.3 V in the model, no held current without a path, and no replication with
  the DAC off;
- the load current at the start of each phase (1%) and each phase's charge (1%);
- each balance pulse is exactly 1 us of current, I0/2 x 1 us of charge, toward zero as the model
  sees it, in one direction for the whole balance, at most 16 pulses, and with a working comparator
  balance ends within one step of the offset after the sign flips;
- BUSY falls, every output is IDLE's for 12 cycles afterwards, and a TRIG left high does not start
  another pulse.

| Case | What it drives |
|---|---|
| reset_idle | outputs after reset |
| codes_and_regions | every code 0..63 once (PW 1 to 3, both ranges, every DECAY); the region decode must be one-hot, rise with the code, span at most 2.35:1 and end each region at the code that the copier's memory device is sized for (2, 5, 12, 28, 63) |
| nominal_code48, decay_off, reversed_mismatch | code 48, 1 mA, PW 100, DECAY 10 or 0, residual of either sign |
| pw_1, pw_255, pw_0 | the shortest and longest phase, and no pulse (no BUSY) at PW 0 |
| code_0 | ZERO asserted, no load current |
| trig_phases | TRIG 20 ns and 980 ns after a clock edge |
| inputs_in_mid_pulse | every pin changed every 7 us while BUSY |
| trig_while_busy | TRIG toggled every 3 us through both phases and left high at the end |
| capture_edge_before, _at, _after | every pin (and PW 10 to 0) changed 1 ps before, exactly at and 1 ps after the capture edge |
| pw_register_zero | the PW register forced to 0 just after capture (a split capture): PREPARE must refuse it |
| comparator_stuck_high, _stuck_low | exactly 16 pulses, then IDLE |
| comparator_chattering | a comparator toggling every microsecond: no two reads agree, so no pulse, then IDLE |
| comparator_valid_3us | valid only 3 us after enable and after each pulse, residual of either sign |
| comparator_offset_12mV | offsets of +12 and -12 mV |
| trig_high_through_reset | TRIG high before, through and after reset: no pulse until TRIG is seen low |
| reset_in_mid_pulse | reset in the cathodic phase: every output IDLE's within 5 ns, no restart with TRIG high |
| illegal_state | every unused state code (12 to 15) forced in IDLE and in the cathodic phase: IDLE at the next edge |

A case that fails is reported as MISS with its count and listed at the end of the run, and the
figure `failures` counts every failed check. The bench stops itself after 200,000 clock cycles
(about 16,300 are needed), and each pulse after 1,200.

benches/logic/reset_tb.sv holds the reset test, in seven patterns. Each sets the inputs (all X
with the clock X at power-up, then 0, 1, 0101, 1010, Z, and X in the middle of a pulse), asserts
RST_N with the clock stopped, and gives four clock edges in reset with the inputs moved to X, 0, 1
and back between them. Each of the 32 output bits is looked at after RST_N falls, after every
edge in reset and for 24 edges after each release, and `reset_unknowns` counts the bits that
are X or Z.

`tclsh benches/logic.tcl` (bench `logic`, `make logic`) compiles both testbenches in Icarus 13
from the same rtl/ files as the d_cosim build. It fails when Icarus is missing or older than 13
(Icarus 12 refuses a return from a task), when a compile or a run fails, and when a summary
line is missing or is not a count. Its parser has tests in tests/logic.test.

Results (the clean-clone CI run of 2026-12-21, commit f918a60, RTL, about 20 CPU-seconds):
| Figure | Result | Limit |
|---|---|---|
| failures | 0 of 31 cases | 0 |
| reset_unknowns | 0 | 0 |

The bench and the test fail where they should. These runs were made on patched copies of
the RTL of their time (24 cases then; the planted faults of the balance are in the datasheet):
- The planted fault tests/faults/balance_reads_early.patch (first reads at samples 2 and 3 us
  after enable) gives failures = 6, all in comparator_valid_3us (pulses the wrong way).
- The old capture (enabled by TRIG and the raw PW pin) gives 122 failed checks in
  capture_edge_at (doc/failures.md, 44).
- A PW counted one short fails 22 of the 24 cases, and a cap of 17 pulses fails 8, the stuck
  comparators among them.
- A break before make at the anodic handover (E1's sink opened with the source in the dump)
  fails 22 cases.
- A state decode with no default branch fails illegal_state, and a region boundary moved from
  code 12 to 13 fails codes_and_regions.
- A TRIG synchroniser that resets to 000 fails trig_high_through_reset and reset_in_mid_pulse.
- PREPARE without the PW check fails capture_edge_at and pw_register_zero.
- A zero_r without its reset gives reset_unknowns = 10.

## Sequencer through the OpenROAD flow
flow/flow.tcl (bench `flow`, `make flow`) runs the stock OpenROAD-flow-scripts flow on the
sequencer (rtl/kulora_pkg.sv and rtl/sequencer.sv, read by Yosys through slang) for platform
sky130hd. Its settings are in flow/config.mk and flow/constraint.sdc, and it works in the run
folder, or in build/flow outside signoff, on two cores. Settings:
- CORNERS = slow fast, with ss_n40C_1v60 and ff_n40C_1v95, a hold repair margin of 0.2 ns and a
  setup margin of 0.1 ns; 30% core utilisation and a placement density of 0.6.
- A 1000 ns clock with a 5% derate (early 0.95, late 1.05), 0.5 ns of setup uncertainty and
  0.05 ns of hold uncertainty.
- Inputs and outputs are given 200 ns, a fifth of the period. The pins come from the chip's
  registers and are held through the capture, TRIG and the comparator pass synchronisers, and
  each output drives one inverter ahead of a level shifter or switch that acts on the
  microsecond scale. Outputs are loaded with 20 fF, and inputs are driven by buf_2.

The figures come from OpenSTA on the final database (6_final.odb, its SDC and its SPEF), with
one library loaded at a time. Violations are the detailed router's DRC records plus
check_antennas on the final database.

Results (the clean-clone CI run of 2026-12-21, commit f918a60, routed, about 12 CPU-minutes):
| Figure | Worst | Limit |
|---|---|---|
| setup slack (ns) | 795.75 | >= 0 |
| hold slack (ns) | 0.237 | >= 0 |
| DRC and antenna violations | 0 + 0 | 0 |
| upsets of the routed state register that fail | 0 of 56 | 0 |

The routed block holds 1,262 instances with the tap cells (9,563 um2 of standard cells) on a
die of 26,463 um2; before the balance count it had 339 cells on 13,180 um2.
doc/sequencer_layout.png is the flow's own picture of the routed block from that run,
reduced.

## Channel model
model/kulora.va (module kulora_channel) models both phases: the copier's held current as the
leak drains MA's storage gate (cathodic, into E2) or MB's (anodic, into E1), through the
output mirror and its compliance. `make
model` compiles it with OpenVAF into build/model/kulora.osdi, and signoff loads it in every
simulation ([spice] osdi in signoff/kulora.toml). The equations are these.

- t is the time integral of the phase control, which the deck drives from VSS to VDD with
  10 ns edges behind 1 kOhm (idt in the model).
- Icp(t) = I0/2 (1 + x^2), with x = max(1 - t/tau', 0) and tau' = C Vov / (DECAY x I_step).
- Iout = ratio x Icp x (1 + lambda (Vh - 2 V)) x tanh(Vh / vsat), with Vh = VDDH - V(E2),
  while the control is high.
- The load is a plain series R and C in the model deck (3.7 kOhm and 240 nF), with E1 on VSS.

We checked idt against an integrator node made with ddt (a 1 uF-per-volt node charged by the
control) in a small deck. Both gave 29.995 us at 30 us after a 10 ns control edge, so the
model uses idt and needs none of the event functions that OpenVAF gets wrong.

benches/model.tcl (the bench model) takes every parameter from block runs at the corner that
signoff names, through its header and netlist, so the copier is the extracted one. It reads its
records, interpolates, averages and measures flatness with the procs of benches/measure.tcl,
the same ones that the linearity and flatness benches use.

| Parameter | Block run (benches/model/) | How it is taken |
|---|---|---|
| I0, tau' | copier_decay: bias, DAC and copier at code 48, DECAY 10, into the H-bridge's input, 220 us | least-squares fit of Icp(t) from 0.5 to 200 us into the phase |
| I_step | splitter_leak: bias and copier, operating points | the change in the current of the IBC park, held at its own voltage, from DECAY 0 to each code; I_step is the leak at DECAY 10 over 10 |
| C | copier_decay | the leak at DECAY 10 over the slope of GA (straight-line fit) |
| Vov | copier_decay | tau' times the slope of GA |
| ratio, lambda, vsat | hbridge_compliance: bias and H-bridge, input at the fitted I0, E2 swept from 2.5 V to 25 mV below VDDH | ratio at 2 V of headroom; lambda from 1 V to 2.5 V; vsat is the headroom at 90 % of the straight line over atanh(0.9) |

The copier run drives its controls with 2 ns edges behind 1 kOhm, as the top cell's bridges
and buffers do (doc/failures.md, 48). The transistor side is the flatness trim's run at
DECAY 10: the top cell with its sequencer, one 200 us cathodic phase at code 48 on the 1 mA
range into the bench load. The bench integrates the load current from 0.5 us before E2's
sink opens to the end of the run, and the model's from 0.5 us before its control edge.
charge_err_pct is 100 (Q_model - Q_transistors) / Q_transistors.

| Corner | charge_err_pct | Q model | Q transistors | I0 | tau' | leak, DECAY 10 | C | Vov | ratio | vsat |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.006 % | 133.93 nC | 133.94 nC | 29.820 uA | 905.3 us | 1.118 nA | 2.489 pF | 406.7 mV | 25.013 | 130.7 mV |
| ss_cold | +0.020 % | 133.40 nC | 133.37 nC | 29.703 uA | 919.5 us | 1.096 nA | 2.660 pF | 378.7 mV | 24.978 | 125.9 mV |
| ff_hot | +0.096 % | 134.64 nC | 134.51 nC | 29.960 uA | 903.3 us | 1.156 nA | 2.318 pF | 450.4 mV | 25.025 | 139.8 mV |

These come from `signoff sim signoff/kulora.toml model --corner CORNER` with the extracted
copier. Q transistors is the transistor channel's figure, and every other figure is the
model's or its parameter. A corner takes about 70 s of CPU, most of it the transistor run.

The row splitter_leak bounds the model's leak parameter, printed by the bench model_leak
(the splitter run alone, about 5 s). The splitter divides IS in exact ratios, and the bias
block allows its IS output 25 %, so the row holds the leak at DECAY 10 within 25 % of
10 x 0.125 nA (0.9375 to 1.5625 nA). It reads 1.118 nA at tt, 1.096 nA at ss_cold and
1.156 nA at ff_hot. The planted fault tests/faults/splitter_bits_inverted.patch swaps the
gates of each bit's leak and dump switches, and gives -1.128, -1.099 and -1.172 nA (the
leak falls from 15 steps at DECAY 0 to 5 at DECAY 10). We ran both with `signoff sim
signoff/kulora.toml model_leak --corner CORNER`, the fault in a patched clone of the
project after `make rtl layout model`.

`make decay-loads` runs the model over a grid of loads, and doc/decay_loads.md records it.
