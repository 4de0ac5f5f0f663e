# Kulora: the design, and where it departs from the plan

The plan is the project's architecture record (blocks, ports, sequence and budgets); this
page says what was built and why it differs where it does. The reasons for the sizes stand
beside the devices in each block's file under cells/; the ports, timelines and budget lines
are collected in doc/datasheet_inputs.md.

## Blocks as built
| Block | File | Devices (flattened) | What it is |
|---|---|---|---|
| bias | cells/bias.spice | 26 | IREF (10 uA) mirrored to the DAC (10 uA, cascoded, within 2%), comparator (5 uA), splitter (1 uA), copier replica (2 uA) and the H-bridge's VDDH-referred cascode bias (15 uA through a 5 V cascode) |
| dac | cells/dac.spice | about 160 | 63 PMOS unit sources (one instance each, three 2.5/8 um fingers), cascoded, steered to OUT or a diode-connected NMOS dump; LSB = IB x 3/32 |
| copier | cells/copier.spice | about 180 | three equal arrays MA, MB, MC of five region sizes each, every region with its own 1.8 V cascode; transmission-gate replication switches with half-size dummies, low-Vt on the storage-gate side; 1.4 pF MIM on each storage gate; 5 V NMOS output cascodes from a VSS-referred replica, and a dump cascode an array that holds an idle array's drain at its hold voltage |
| splitter | cells/splitter.spice (inside the copier) | about 60 | MOS current splitter of IS = 1 uA: I_leak = DECAY x about 0.12 nA |
| hbridge | cells/hbridge.spice | about 220 | cascoded 5 V PMOS mirror, 1:2.5 or 1:25 (one or ten segments), three steering cascodes a segment (E1, E2, dump), 29.6 pF MIM reservoir on the cascode bias, 5 V NMOS sinks, 1.8 V to VDDH level shifters |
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
10. **The H-bridge precharges its output mirror's gate while the source is off** to where the
   input diode carries about 0.4 uA, just under code 1's current, so code 1 after code 0 or
   a long idle starts at once (doc/failures.md, 21). Its dump line is on whenever neither
   electrode line is, so the segments' drain node never floats (doc/failures.md, 35).
11. **The sequencer counts a TRIG edge only after TRIG was seen low after reset**, and it
   registers ZERO and the region from the captured code. The inputs CODE, RANGE, DECAY and
   PW must be stable from the rising edge of TRIG until three clock cycles (3 us) after it,
   when they are captured.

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

## What is not built yet
See signoff/pending: the Verilog-A model and its bench, the logic bench, the reset test, the
flow, the planted circuit fault that moves a figure of the model, the planted logic fault and
the datasheet.
