# Design failures

Each failure met while designing, with its cause and its fix. Figures are from the block's
own development bench (benches/blocks/) or the named sign-off bench, schematic, at the
corner given.

## hbridge (output stage)
1. **Headroom droop 1.97% at code 48 (limit 1%), tt, hbridge_unit.** Cause: the 5 V PMOS
   at L = 0.5 um has about 40%/V output conductance and an L = 0.5 um cascode gave a gain of
   only about 40. Fix: mirror units W = 20, L = 1 and cascodes at L = 1: 0.30%.
2. **Droop still 0.7%.** Cause: the cascode-bias diode (W/L = 3) left the mirror at 0.31 V
   of Vsd, in its knee. Fix: diode W/L = 2 (VC about VDDH - 1.65 V): the mirror keeps 0.37 V
   and the cascode 0.33 V at VDDH - 0.7 V.
3. **Code 1 on the 100 uA range 1.55% off 0.3 us after the steering edge (limit 1%).**
   Cause: all ten segments' steering lines switched on that range; their charge lifted the
   cascode bias VC by 77 mV, and while VC recovered, about 46 nA coupled through the idle
   cascodes' gate-drain capacitance into E2. Fix: segments 1..9 have their own steering
   lines, gated by RANGE: 0.08%.

## comparator
4. **Off current 5 uA (bench).** Cause: an ideal 5 uA sink on IB pulled the pin below VSS
   and turned the NMOS series switch on. Fix: the development bench sinks IB through a kit
   NMOS mirror, as the bias block does.
5. **Off current 59 nA at ff_hot.** Cause: subthreshold leakage of 0.15 um logic devices and
   of the IB series switch (and the bench's load inverter counted in VDD). Fix: inverters at
   L = 0.5 um, the switch at L = 1 um, the load on its own supply: 0.036 nA.

## dac and bias
6. **The DAC's IB pin sat too low for a resistor level shift.** Cause: the kit's long-L
   PMOS needs a Vsg of 1.17 V (tt) to 1.22 V (ss_cold) at the unit's current density, so
   the unit gate G sits at 0.40 V at ss_cold; a resistor shift in the diode branch would
   have put IB near 0.15 V. Fix: a separate cascode-bias branch, and a bias output
   (IB_DAC) that works down to about 0.3 V.
7. **Gate node too slow to restart.** Cause: 1% unit sigma needs about 60 um2 a unit, so G
   is about 25 pF; slewing it down from VDD at 10 uA takes about 3 us. Fix: G is held at
   VSS while the DAC is off and the diode pulls it up with its full overdrive: within
   3e-5 LSB 3 us after EN (tt).
8. **Off current 177 nA at ff_hot.** Cause: 1.8 V PMOS at L = 0.15 um leak about 24 nA/um
   at ff_hot (0.4 pA/um at L = 0.25 um). Fix: every PMOS at L >= 0.25 um: 0.32 nA.
9. **Compliance -0.058 LSB (tt, ff_hot) between OUT at 0.5 V and VDD - 0.5 V.** Cause: the
   unit's Vsd was only 0.19 V. Fix: the cascode-bias diode from W/L 1/4 to 0.5/4, lowering
   the cascode gates by 50 to 80 mV: -0.008 LSB.
10. **Bias mirror sigma 0.9%** with 5/2 units. Fix: 5/4 units, 0.55%; the reference units
   then had only 0.14 V of Vds at ss_cold, so the cascode-gate diode went from L = 4 to L = 8
   (0.22 V).

## copier and splitter
11. **MOS-capacitor storage on MC drooped 0.44% in 250 us at tt (budget 0.1% at ff_hot).**
   Cause: in the kit's model a thin-oxide MOS capacitor with source and drain at VSS draws
   1.2 pA (tt) to 7 pA (ff_hot) from its gate. Fix: MC stores on MIM like MA and MB:
   0.002% at tt, 0.034% at ff_hot. This departs from the plan (MC on a MOS capacitor).
12. **Memory sized by the square law sat at 0.26..0.40 V overdrive in regions 3 and 4.**
   Cause: KP taken from an L = 4 um device; the large devices run in moderate inversion.
   Fix: each region's W refitted to the simulated overdrive at its end codes: 0.30..0.45 V
   at tt.
13. **Held current drifted 1 to 4% over 250 us with DECAY 0.** Cause: the simulator's
   charge error with a 0.5 us largest time step, not the circuit. Fix: every bench that
   holds a copied current sets a largest step of 0.1 us; the copy is then flat to 0.1%.
14. **Part of the output current bypassed the ammeter in the copier's bench.** Cause: the
   bench load's wells on VDDH. Fix: the wells are tied to the measured node.

## channel (top cell and benches)
15. **A channel run would have taken over half an hour.** Cause: a kit-device buffer on every
   input pin made each 1 MHz clock edge cost about 50 simulator time points, at 825 devices.
   Fix: the input pins enter the sequencer's bridges directly (the sequencer is logic; its
   bridges stand for its synthesised inputs); one inverter (with an inverted bridge) in
   place of two on each control output; the DAC's units and the H-bridge's nine
   range segments as multi-finger devices (one instance each); the KLU solver. About 2.5
   times faster.
16. **The DAC gave 46.85 uA at code 48, 4.1% high, after its units were merged.** Cause:
   each unit had become one 7.5 um device and the diode four 20 um devices; the kit's
   models shift the threshold with the width, so the 3/32 ratio no longer held. Fix: every
   device of the ratio is built of 2.5 um fingers (nf = 3 a unit, nf = 8 a diode device), so
   all fall in the same model bin: 45.0 uA expected, the compliance run read 745.7 uA at the
   output (-0.6%).
17. **The compliance bench shorted its own source.** Cause: the bench held E2 at VDDH - 2 V
   from the start, while the sequencer ties E2 to VSS outside the phase: 30 mA through the
   sink. Fix: the bench source stays at 0 V until E2's sink has opened, then steps to
   VDDH - 2 V; the linearity bench's driver keeps E2's sink open.
18. **Code-to-code scatter of 0.2 LSB in the linearity bench.** Cause: the simulator's
   default reltol (1e-3) lets the solution move a held storage gate (about 0.9 V) by about
   1 mV between time points: a sample's INL read 0.49 LSB with spikes at single codes. Fix:
   the linearity bench runs at reltol 1e-4: the same sample read 0.28 LSB, a smooth bow.
19. **INL up to 0.62 LSB on the 100 uA range across mismatch (tt, 10 samples; limit 0.5).**
   Cause: the kit's 5 V PMOS has a Vt spread of 12 mV/sqrt(um2); the output mirror's input
   (2 x 20/1 um) and segments (5 x 20/1 um) gave its ratio an error that changes from weak
   inversion at code 1 to 0.15 V of overdrive at code 63, about 3% across the range: a bow
   of about 0.5 LSB. Fix: mirror units of 40/2 um (the same W/L and headroom, four times the
   area): 0.49 LSB at reltol 1e-3 (see 18), and 0.28 LSB for the worst sample at 1e-4.
20. **Code 1 after code 0 reads 0.8 to 0.9 LSB low on the 1 mA range at ss_cold (INL, DNL
   limit 0.5 LSB; tt 0.46).** Cause: ZERO holds the output mirror's gate at VDDH during code
   0; after fix 19 the ten segments' gate is about 7 pF, and code 1's 0.625 uA needs more
   than 10 us to bring it to its operating point, while the linearity bench reads code 1
   after 8 us. The same slow start would cost a code-1 phase on the 1 mA range its first
   microseconds after a code-0 pulse or a long idle. Open (signoff/pending): a precharge of
   the mirror's gate to its replica's voltage in PREPARE is the next step.
21. **Code 1 after code 0 on the 1 mA range, attempt 2: a precharge of the mirror's gate.**
   The H-bridge pulls the gate of its output mirror, whenever the source is off (every SRC
   low), to where the input diode XMI carries about 0.4 uA, just under code 1's 0.625 uA.
   The pull-down is a PMOS follower whose gate sits two replica diode drops under VDDH, so
   it pulls hard while the gate is far up and stops where the replica says. MOFF still parks
   the segments at VDDH during code 0, and the precharge never turns the mirror on. When
   MOFF falls in PREPARE the 7 pF come within 40 mV of the target in 1 us, and every code
   then starts just above its operating point. A first sizing (follower half its replica)
   settled 0.9 mV from code 1's point at tt, too close to survive mismatch: the follower
   went to a quarter, 17 mV above at tt and 13 mV at ss_cold. The linearity bench's driver
   turns the source off in the replication of codes 0 to 2, as a pulse does, or the
   precharge would never act there.
   Figures (schematic, `signoff sim`, 1 mA range): the step from code 0 to code 1 reads
   0.001 LSB at tt and 0.004 LSB at ss_cold without mismatch (was -0.38 and -0.84), INL
   0.038 and 0.059 LSB, DNL 0.039 and 0.042 LSB; with mismatch samples 1 and 2 at ss_cold
   the step is 0.010 to 0.021 LSB, INL 0.18 to 0.24 LSB and DNL 0.10 to 0.11 LSB. The new
   row code1_start (a code-1 pulse after a code-0 pulse) reads +0.54 % at tt, +0.02 % at
   ss_cold and +2.26 % at ff_hot.
22. **CI over its time budget (257 CPU-minutes, 232 of them the 60 linearity runs).**
   Cause: at every edge of the linearity driver the simulator spent about 145 time points,
   most of them in the first 4 ns, because XSPICE cuts the truncation-error tolerance trtol
   from 7 to 1 for the whole circuit as soon as a deck holds a digital model. Setting
   `xtrtol=7` alone took a run from 22,894 to 13,141 points, but with the trapezoidal rule
   I(VREAD) then rang from point to point on the 100 uA range and code 2 read 0.19 LSB
   low. Fix: the linearity bench sets `xtrtol=7` and integrates with gear. It also reads
   codes 0 to 2 for 2 to 4 us instead of 8, and replicates code 0 for 5 us instead of 16,
   which the precharge of fix 21 allows. Against the bench's old timing and trtol on the
   same circuit with gear, every level of the 100 uA range is within 0.008 LSB at tt and
   0.012 LSB at ss_cold, and the INL within 0.003 LSB.
   Against the bench as it was (trapezoidal, trtol 1) the levels are within 0.016 LSB on
   the 1 mA range at tt and ss_cold, and within 0.055 and 0.075 LSB on the 100 uA range,
   where the old bench's own ringing put its INL at 0.10 and 0.11 LSB against 0.04 and
   0.06 with gear. reltol 1e-3 (with bypass off) moved the INL by 0.085 LSB, so the bench
   keeps 1e-4. The idle bench read 21.4 nA instead of 16.5 nA with `xtrtol=7`, so the
   benches with the clock keep trtol 1: the idle bench is shortened by its first pulse
   (PW 20 us instead of 100) and by ending at the code-0 pulse's anodic phase.
   CPU time of one run, schematic, on the shared machine (load 2 to 5 of 8 cores): linearity
   85 to 100 s at tt, ss_cold and ff_hot (was 105 s at tt and 118 s at ss_cold), idle 72
   to 83 s (was 148 s at tt). Flatness (about 30 s a run, 4 runs at tt and ss_cold) and
   the channel runs (about 65 s) were inside their budgets and are unchanged.

## sequencer
23. **Balance read the comparator 2 and 3 us after enabling it.** Cause: the two
   synchroniser flops count inside SETTLE_CYC, so with a comparator valid only 3 us after
   EN the first two reads could agree on a stale low and pulse the wrong way. Fix: the
   first read waits SETTLE_CYC + 1 cycles (READ_FROM), so the first sample read is taken
   4 us after enable. A self-checking Icarus run with a comparator valid 3 us after EN fails
   on the old sequencer and passes on the new one.
24. **TRIG held high through reset fired a pulse about 2.5 us after RST_N rose.** Cause:
   the TRIG synchroniser reset to 000, so a high TRIG looked like a rising edge. Fix: it
   resets to 111, and a TRIG must be seen low after reset before its edge counts (same
   Icarus run).
25. **A pin moving at the capture edge could give registers that disagree.** Cause: the
   region, ZERO and the first state's controls were decoded from the raw pins beside the
   registers that capture them, and PW falling to 0 at that edge could be accepted with
   pw_r = 0 (a 256 us phase). Fix: ZERO and the region are registered from code_r one cycle
   after capture, the controls decode code_r and decay_r only, and PREPARE returns to IDLE
   when pw_r is 0 (same Icarus run, with pw_r forced to 0 after capture).

## copier layout
26. **Held current 13.7% low on the first extracted copier (tt; limit 5%).** Cause: each net
   had one metal3 track a channel, run to the metal4 spine right of the rows, so a storage
   gate's track ran next to an array drain (YA, YB, YC) or the park node for up to 400 um,
   about 85 fF a pair. Those nodes fall by 0.3 to 0.4 V when replication ends and pulled the
   gates down by about 25 mV. Fix: every storage-gate track and spine strap runs between two
   VSS tracks or straps: -0.54% at tt (extracted, `signoff sim signoff/copier.toml copier`).
27. **1064 capm.11 errors in Magic's DRC (MIM to unrelated metal3 < 1.34 um).** Cause: the
   five MIM capacitors stood 0.4 um apart, each with its own bottom plate, so every plate was
   unrelated metal3 to its neighbour. Fix: the bottom plates are one VSS plate of metal3
   over the whole capacitor row.
28. **The copier bench read +9.8% at tt (extracted) after the dump cascodes were added.**
   Cause: the trapezoidal rule rang on the extracted OUT node, +-5 uA at 0.1 mV, and the
   bench read the current at one time point; its mean (14.83 uA) equalled the current through
   the output cascode (14.82 uA). Fix: Gear integration, and the held current averaged over
   1 us: -0.27% (tt), -1.11% (ss_cold), +0.33% (ff_hot), extracted, `signoff run
   signoff/copier.toml`.

## channel with the extracted copier
29. **The cathodic phase started 11.5% low at tt with the extracted copier (schematic
   -1.0%).** Cause: the sequencer turned the DAC off at the same clock edge that ended the
   replication. With the extracted wiring the copier's switch controls take about 10 ns, so
   IN fell while the diode switches were still closing and all three storage gates followed
   it down by 21 mV. Fix: the DAC stays on through WARM_C and WARM_A, the first hold cycle,
   and its current goes to the IN park while the gates are released: -3.8% (extracted, tt,
   a 150 us cut of the channel bench), gates within 1.7 mV of their replicated value.

## copier layout, second floorplan
30. **The extracted channel started its cathodic phase 3.0% low at tt (schematic -0.9%).**
   Cause: the first layout gave every net a metal3 track across the whole cell (478 x 326
   um) and a metal4 strap in a spine at its right edge, so most nets carried 300 to 530 fF
   (16.6 pF in all). The copier's switch controls, driven by minimum inverters, took about
   10 ns an edge, and the channel ran 1.4 times slower than with the new layout below.
   Fix: the devices are placed in clusters by function (leak, storage, memory and cascodes,
   replication, hold, region, bias), each with its logic beside its switches. Tracks are
   packed left edge first and only span their terminals, and a net that crosses rows gets a
   metal4 strap beside its terminals. A MIM plate carries its storage gate across the
   capacitor row. Every net but the supplies, the storage gates, IS and VB5 now carries
   less than 90 fF (3.2 pF in all, 287 x 235 um). The result is -1.11% against -0.90% on the
   schematic, with a residual of -1.0 mV (extracted, tt, `signoff sim signoff/kulora.toml
   channel --corner tt`). At ss_cold the figures are -1.83% and -0.78 mV.
31. **GA stepped down by 1.7 mV when LEAK_A closed (first redraw, extracted, tt).** Cause:
   the leak node and the splitter arms that DECAY switches onto it carried about 100 fF
   between them, parked 36 mV below GA on IBC. The arm of bit 3 also ran beside LAB for
   0.8 fF, which pulled the node down as the leak switch closed. Fix: the bit switches sit
   in a row of their own, each over its ladder arm, and the leak and park switches sit under
   the storage capacitors. The leak node and the arms run between VSS tracks like the
   storage gates. The step is now 0.76 mV (the channel bench with GA saved, extracted, tt).
32. **GA sat 11 mV higher in the extracted copier than in the schematic at tt.** Cause: the
   layout draws each memory transistor of regions 1 to 4 as two halves for the common
   centroid, while the schematic had one transistor of twice the width, which the kit's
   model bins place at another threshold voltage. Fix: the schematic splits those
   transistors into the same halves.

## copier repairs, node A and the replication loop
33. **The array that does not drive lost 21 mV of its storage gate when replication ended
   (tt, code 48, DECAY 11, whole channel: GB 0.901 to 0.880 V, about 11% of its current;
   GA the same after the interphase replication).** Cause: with its output cascode off,
   the array's drain Y fell to VSS, the memory went into deep triode, and its channel
   charge pulled the floating gate. Fix: each array has a dump cascode of the output
   cascode's size, its gate static on VB5 and a PMOS switch in its drain to VDD, closed
   while another array drives. In the same run the step is now +0.07 mV (GB, first
   replication) and +0.10 mV (GA, interphase replication), and the idle array's Y stays
   at 0.72 V. These figures come from a copy of the channel bench that saves the copier's
   nodes (schematic, tt).
   Arrays that float with no array driving (INTERPHASE, IDLE) still lose about 20 mV, and
   every such value is replicated again before it is used. The overhead power row went
   from 0.238 to 0.265 mW (tt).
34. **MOS reservoirs wired drain to node (copier XCV1 and XCV2, hb_bufsf XC).** VB5 fell by
   1.47 V (tt, code 48) and 1.65 V (ff_hot, code 63) when A_ON and C_ON rose, so array A's
   Y fell to a few millivolts; the H-bridge's slow fall was 1.2 ns and a line's pass and
   pull-up devices conducted together at each steering edge (0.6 to 3.2 ns summed over a
   pulse and line, ss_cold and ff_hot, code 63). Cause: each capacitor's node was on the
   drain of an off transistor, so only a junction held it. Fix: gates on the nodes. VB5
   needed about 20 pF for the 0.3 pC of two output cascode gates (two 60/20 um devices);
   hb_bufsf's capacitor is an NMOS of 6/5 um with its gate on Y, inverted over the whole
   fall from VDDH (11 ns fall, 1.8 to 3.1 ns between one device turning off and the other
   turning on, no overlap at any corner).
35. **The H-bridge's segment node A floated in IDLE, PREPARE, REPLICATE and INTERPHASE
   (5.71 V at ff_hot after power-up, the mirror's drain junction forward by 0.21 V).**
   Cause: all three steering cascodes were off in those states. Fix: the dump line is on
   whenever neither electrode line is, and segments 1..9 dump while the 100 uA range is
   selected. Node A now sits at 4.92 V (segment 0) and 4.68 V (segments 1..9) in IDLE at
   ff_hot, and never rises above VDDH over a pulse.
36. **The replication loop had 40 deg of phase margin at ss_cold (code 63; 54 deg at code
   28; loop bench, 60 deg required).** Cause: the diode switch, a standard-Vt transmission
   gate of 0.84/0.3 um, has a dead band on a 1.62 V rail at 0 C: with the storage gate at
   0.9 to 1.0 V (the top of each region) the NMOS is below threshold and the PMOS, its body
   at VDD, barely above it, about 1.1 MOhm. The gate's pole (2.25 pF) then fell near
   70 kHz, inside the loop's unity gain of about 3 MHz. Fix: the diode switch and its
   dummy are low-Vt devices of the same size at L = 0.35 um, at most 20 kOhm over 0.3 to
   1.3 V at ss_cold: 81.6 deg (ss_cold), 83.1 deg (tt), 84.0 deg (ff_hot). In hold both of
   the switch's gates are at least 0.45 V beyond its terminals, so the low threshold adds
   no leakage that the hold budget sees.

## flatness trim
37. **The flatness trim read the simulator's error, not the circuit (tt: DECAY 11 on the
   schematic copier at 0.36 %, DECAY 12 on the extracted copier at 0.56 %).** Cause: the
   trim runs kept the project's bypass on. ngspice then reuses a device's last evaluation
   while its terminals move by less than the tolerance, and the storage gate falls by only
   about 10 uV a time step, so the leak's ramp came out short. On the extracted copier at
   tt with DECAY 11, GA fell by 78.4 mV instead of 93.5 mV over the reading, and
   Ve(200 us) - Ve(10 us) read +60.2 mV instead of -33.8 mV. Raising reltol to 1e-4 with
   bypass on still left 26 mV of the error. Fix: the trim runs set bypass off at the
   default reltol, which agrees with reltol 1e-5 and a 0.05 us largest step to 0.01 mV.
   The trim now picks DECAY 10 at tt on the extracted copier (0.650 %) and DECAY 9 on the
   schematic (0.253 %), two runs each. The channel bench's residual moves by only 0.06 mV
   with bypass off, so the channel benches keep bypass on. The drift of 13 may have had
   the same cause (with bypass off, a largest step of 0.5 us gives the same flatness run
   as 0.1 us), but the copier's bench was not rerun.

## copier layout brought to the low-Vt diode switches
38. **The extracted copier's copy stepped up at each region boundary (linearity, 1 mA range:
   DNL +0.17 LSB at code 29 and +0.06 at code 13 at tt, INL 0.21 LSB against 0.06 on the
   schematic).** Cause: REP falls on the same clock edge as A_ON and C_ON rise. In the
   layout s2, driven by a minimum inverter, carried about 31 fF of wiring and 7.9 fF to s2b,
   so the diode switches' NMOS halves opened 0.5 to 1.4 ns after s2b rose. By then s2b's
   edge (2.7 fF to INS) and the hold gates had already pushed IN up by as much as 27 mV, and
   the storage gates followed it through the closed switches. After the switches opened, INS
   (tied to IN) moved on to the park voltage, 0.08 to 0.3 V away, and coupled into each
   storage gate through 2.7 to 2.9 fF of wiring. The hold enables, s1 and s1b also crossed
   the gates' tracks. Each array ended its replication 0.7 to 0.8 mV high at the bottom of a
   region (tt), where Vov is least, so code 29 read 0.55 % above the schematic and code 28
   only 0.08 %. Fix: each hold gate opens only once s2 is low (a NOR of the array's enable
   and s2), XIS2 is four times minimum size, and s2b runs between VSS tracks. The storage
   gates' straps stand at their diode switches, so no moving net crosses their tracks. Each
   diode switch's gate-side terminal joins its dummy on a short metal2 jog, so it has no
   riser beside INS. The park diode is drawn in three fingers, which lowers the switch row.
   INS now couples 0.55 fF into each storage gate (was 2.0 to 2.4 fF), and no other net that
   moves at the end of replication couples more than 0.3 fF. Extracted, tt: INL 0.149 LSB,
   DNL 0.059, steps +0.059 at code 29 and +0.016 at code 13. The schematic gives INL 0.058,
   DNL 0.034, +0.034 and +0.013 (`signoff sim signoff/kulora.toml linearity --corner tt
   --samples 0 --at range_ma=1`, with `--schematic` for the schematic).
39. **At ss_cold the extracted copier still reads INL 0.41 LSB on the 1 mA range (schematic
   0.13), with steps of +0.16 LSB at code 29 and +0.06 at code 13.** Probable cause: in the linearity
   bench every read switches two output cascode gates onto VB5, and only the 1 uA of XP1
   recharges it between reads. VB5 therefore sags (to about 1.47 V on the schematic and 1.41 V
   extracted, ss_cold, code 29), and so does each array's drain Y (0.54 V and 0.50 V). The
   region cascodes then leave saturation towards the top of each region. VHA's wiring adds
   about 26 fF and couples to CENB and CONB, so at tt the layout draws about twice the
   schematic's charge from VB5 at each read (a 14 mV dip against 8 mV). Not fixed yet:
   shorter VHA, VHB and VHC wiring, or a stiffer VB5 (more reservoir, or more than 1 uA to
   recharge it), is the next step.

## simulator options
40. **Device bypass moved the held storage gates in every bench that reads them.** The
   flatness trim showed it first (doc/failures.md, 37). In the linearity bench (extracted
   copier, tt, 1 mA range, nominal) reltol 1e-4 with bypass on read INL 0.225 LSB, the
   default reltol with bypass off 0.199 LSB and reltol 1e-5 with bypass off 0.205 LSB, at
   147 s, 99 s and 369 s of CPU. Cause: bypass keeps a device's last evaluation while its
   terminals move less than the tolerances, and a storage gate that leaks or couples by
   microvolts a step never trips them. Fix: both configurations run with bypass off, and the
   linearity bench at the default reltol with gear.

## linearity over mismatch
41. **INL up to 1.2 LSB at tt and 1.8 LSB at ss_cold in 4 of 10 mismatch samples (both
   ranges; CI run of the repaired copier), with the schematic copier as well as the
   extracted one.** The error sat at the region boundaries (a DNL step of up to 0.87 LSB at
   code 29) with a slope inside each region. Cause: VB5, the 5 V cascodes' gate, comes from
   a 1 uA replica whose 5 V device (XHR, w=10) ran at a fifth of the output cascodes'
   current density at code 63. Depending on the mismatch draw VB5 sat between 1.25 and 1.71 V
   at tt; at 1.25 V the arrays' drains fell to 0.42 V in hold, the region cascodes left
   saturation, and the memory drains moved by 40 mV between replication and hold. Runs that
   put back one change at a time (reservoirs, dump cascodes, low-Vt switches, split memory
   devices) each kept the miss, so no single repair of this round caused it. Fix: XHR at
   w=0.5, four times the output cascodes' density at code 63, so VB5 leaves the region
   cascodes saturated: INL 0.12 to 0.27 LSB at tt and 0.13 to 0.32 LSB at ss_cold over 4
   samples (schematic, `signoff sim ... linearity --samples 4`).

## benches after the sequencer's repairs
42. **The code-1 channel run gave no figure at any corner (first clean-clone run).** Cause:
   the balance of its code-0 pulse gives 16 empty pulses, and with the reads now one cycle
   later (doc/failures.md, 23) BUSY fell near 250 us, so the code-1 phase started after the
   run's 256 us end. Fix: the run lasts 300 us; the code-1 phase starts near 278 us at
   every corner.
43. **The copier's development bench stopped at ss with typical and with low passives in
   the crossings.** Cause: under the options `klu bypass=1`, its DC sweep of a threshold
   probe landed on a false operating point (400 uA through a 6.6/8 um device at 0.3 V of
   gate voltage), and the measures that rest on it failed. Fix: the crossings run at
   ngspice's default options, and both corners then ran (doc/crossings.md).

## sequencer bench and flow
44. **A PW pin that fell to 0 exactly at the capture edge started a pulse with the previous
   pulse's registers.** The logic bench's case capture_edge_at showed it (122 failed checks:
   code 60 and DECAY 5 from the pulse before, against 48 and 10 on the pins). Cause: the state
   register and the capture registers each took the raw PW pin through `accept`, so in the
   same edge the state could leave IDLE while the registers kept their old values. Icarus
   orders the two blocks the way a skewed pin would. Fix: the capture registers are enabled
   by the synchronised TRIG edge alone, and PREPARE already refuses a captured PW of 0. The
   channel bench at tt still meets its rows with the fix (residual 1.52 mV, amplitude error
   -1.04 %, least electrode voltage -9.2 mV; `signoff sim signoff/kulora.toml channel
   --corner tt`).
45. **The first bench passed the balance slip of failure 23.** Cause: its comparator model
   counted the valid time from the last 50 ns step before the enable, so a sample taken
   exactly 3 us after enable was already valid, and reads at 2 and 3 us disagreed instead
   of agreeing on a stale level. Fix: the valid time counts from the first step that sees
   the enable, and the output is valid only after it. Reads at 2 and 3 us now pulse the
   wrong way in comparator_valid_3us (the planted fault balance_reads_early).
46. **The first bench checked the region decode by its rules alone.** A decode that moved
   code 13 into region 2 still passed, because 13/6 is within the 2.35:1 span. Fix: the bench
   also holds each region's top code to the currents that the copier's memory devices are
   sized for (codes 2, 5, 12, 28 and 63).
47. **The flow stopped in clock-tree synthesis with RSZ-0060 (maximum buffer count).** The
   0.5 ns clock uncertainty applied to hold as well as setup, and with the 0.95 early derate
   and a 0.2 ns hold margin the fast library showed 77 endpoints failing hold by up to
   0.29 ns; repair inserted 117 buffers and gave up. Fix: the uncertainty is 0.5 ns for setup
   and 0.05 ns for hold, because a hold check compares one edge with itself. Repair then
   inserted 5 hold buffers and the routed block holds 0.222 ns at ff_n40C_1v95.

## model
48. **The model's charge came out 1.5 % above the transistors' at ff_hot (tt and ss_cold
   within 0.05 %).** The model's held current was 1.6 % high at the start of the phase.
   Cause: the copier run drove REP and the hold enables with 10 ns edges behind 1 kOhm. The
   diode switches still conducted when the end of replication kicked IN to 1.07 V, and the
   storage gates rose by 3.3 mV, where the top cell's faster edges leave them within
   0.3 mV. Fix: 2 ns edges, as the top cell's bridges and buffers give: +0.096 % at
   ff_hot. The copier's held current thus depends on how fast REP falls.
49. **The model bench's transistor run delivered 14.8 nC in place of about 134 nC.** Cause:
   its DECAY pins were named after the copier run's nodes (dec0..dec3), so the top cell's
   k0..k3 floated, and the phase delivered 75 uA, the 100 uA range's
   current. Fix: each deck gets its own DECAY pins: -0.05 % at tt.
50. **The first record over loads picked DECAY 8 at the bench load with 4.4 %, against the
   trim's DECAY 10 on transistors.** Cause: the model's phase ended exactly 200 us after it
   began, so the reading at 200 us fell on its 10 ns falling edge. Fix: the record's phase
   lasts 200.5 us: DECAY 10 with 0.54 %.
51. **The planted fault stopped the leak bench instead of failing its row.** Cause: the
   bench took the leak as the park current's change from DECAY 0 and stopped on a leak that
   was not positive, which the fault gives. Fix: model_leak prints the signed change, and
   only the whole comparison needs it positive.


## planted faults
52. **Two planted faults no longer applied after the comment pass over the cells and the layout
   script.** signoff's fault check stopped with "patch exited with 1" on hold_gate_c_on_b, and
   splitter_bits_inverted had the same stale context. Cause: the patches' context lines held
   the old comments. Fix: both patches made again against the current files, with the same
   change each, and tests/faults.test dry-runs every patch under tests/faults/ so that a
   stale one fails the tests before sign-off.

## balance count and sequencer upsets
53. **The d_cosim build stopped on the first balance count.** Verilator's lint took the
   multiplier's bit selection (a 32-bit difference of a constant and the 5-bit step
   counter) for a width error, and vlnggen gives up on any warning. Fix: every selection index is formed
   in 5-bit arithmetic and cast to the index width.
54. **The first balance count tripled the sequencer.** It multiplied into a 35-bit
   accumulator from a separate 31-bit multiplicand register and gave one pulse for every
   295,704,000 of the product, through a 35-bit comparison and subtraction. The flow's
   synthesis gave 1308 cells against 339, and detailed routing took 13.5 min (20.6
   CPU-minutes on a loaded machine). Fix: one 40-bit register holds multiplier and
   product, each right-shift step adds at a 10-bit adder, and the share is 29 / 2^33 in
   place of exactly 80 %, so the count is the product's top seven bits and counts down in
   place. The count now takes 76 cycles in place of 25, still before BALANCE for every PW
   that gives one. The flow's synthesis gives 884 cells, and the routed block holds 976
   (without fill and tap cells) in a core of 25,400 um2.
55. **The count-table case left the bench load at -397 mV.** Each count was read 26 cycles
   after capture and the pulse then aborted by reset, but the cathodic phase begins at
   cycle 22, so 1536 aborted phases of 750 uA charged the load, and every later case
   started far from zero. Fix: the count is read at code 0 (the count does not depend on
   the current) with the load's integration paused, which also takes the logic bench from 58 to
   17 CPU-seconds, and the 50 mV residual check applies only to pulses that begin
   with the load within 10 mV.
56. **A 100 uA-range case failed the balance direction check with the residual at 2.00 mV
   against a 2 mV threshold.** At code 30 one balance pulse moves the load by 0.1 mV, and
   the load's own discharge between the reads and the pulse crossed the threshold. Fix: the
   bench judges a comparator pulse's direction only when the residual is more than half a
   step from the threshold.
57. **The reset test's mid-pulse pattern tested nothing once DECAYA joined the inputs.** Its
   pin vector was still 21 bits wide, so TRIG landed on CODE[2], no pulse started, and the
   test printed only a note. Fix: the vector carries DECAYA and TRIG on its own bit, and a
   pattern with no pulse under way stops the test without its summary, which fails the
   bench.
58. **The routed sequencer locked up after one upset (the design review, S6).** Yosys
   recoded the 4-bit state into 12 one-hot flops. With the IDLE flop held at 0 for one
   cycle every state flop stayed at 0, and only RST_N recovered. The bench had forced
   illegal codes into the RTL only. Fix: `(* fsm_encoding = "none" *)` on the state
   register, a flow check that the synthesised and the routed netlists carry exactly four
   state flops, and an upset test on the routed netlist in Icarus (row sequencer_upsets).
59. **With code_r's reset deleted the reset test still passed, and ZERO was X until the first
   capture (the design review, S7).** The test looked at the outputs only while reset was
   asserted, and the bench's idle check compared the controls alone. Fix: the reset test
   looks at every output bit for 24 edges after each release (144 unknowns with the
   deletion), and the bench compares all 32 outputs in every idle cycle against the
   registers that the last capture or reset left.
60. **Three balance slips passed the bench (the design review, S9):** a one-flop comparator
   synchroniser, SETTLE_CYC of 3, and the give-up moved from 9 to 200 reads. The bench
   judged balance by its effect on the load, which all three leave within limits. Fix: the
   bench runs its own cycle model of balance (rest cycles, reads of the sample taken two
   edges back, two reads that agree, the sign change, the budget and the give-up) and
   compares every balance cycle with it, and a comparator valid only 4.5 us after each
   enable puts the synchroniser's depth into the timing of the reads. The three slips give
   42, 7817 and 264 failed checks and are planted faults.

## power-up
61. **The first sizing run of the VDD-absent detector's pull-up (one 5 V PMOS of 0.42/100 um,
   then 0.42/50 um) stopped ngspice with "could not find a valid modelname".** Cause: the
   kit's 5 V PMOS bins end at L = 20.2 um. Fix: 0.42/20 um devices in series with their gates
   on VDD. Four drew 0.36 uA from VDDH while VDD was up at tt, so the cell has eight (0.18 uA).
62. **A sweep of the reset delay stopped with "the deck of bench powerup never uses {wake}".**
   Cause: the deck used wake only inside an expression, {tup + wake}, and signoff looks for
   the parameter in braces of its own. Fix: .param wake_time = {wake}, and the same for
   tramp, so that `--at wake=...` and `--at tramp=...` reach the deck.
63. **The VDDH-current row came out "not measured" at ss_cold.** The figure, 0.0007 uA
   against a 2 uA limit, looked to signoff like a figure printed without its prefix. Cause:
   the parked 5 V side leaks only 0.7 nA when cold. Fix: the bench lists ihabs_ua and
   charge_nc in as_printed, since both are in the row's unit and are this small by design.
64. **With VDDH up first, VDDH drew up to 1.5 mA while VDD ramped from 0.65 to 1.18 V.** Cause:
   OFF held each shifter in IDLE's state until VDD passed 1.18 V, but a shifter whose input
   was already high began to pull the other side down from about 0.65 V of VDD. Both sides
   of such a latch sat low or in between, and the slow-fall buffers behind it conducted. In
   IDLE these are the two dump lines; in that run the registers still held zeros (note 65),
   which added the sinks and MOFF's line. Fix: the shifters' input NMOS share one source
   switch whose gate is OFFB, so the inputs are off for as long as OFF forces the state. With
   the registers in IDLE, the mean VDDH current over VDD's ramp (the bias block's 15 uA
   branch starts in the same window) went from 37.6 to 8.3 uA at tt.
65. **With VDD up first, E1 and E2 floated up to 3 V for 40 us of the power-up bench.** Cause:
   the sequencer's model (Verilator through d_cosim) applies its asynchronous reset only at
   an edge, and the first clock edge came when both supplies were up, so until then its
   registers held zeros: both sinks open and MOFF low. Fix: the bench's clock runs from the
   start of VDD's ramp, and its first edge sets the registers that RST_N holds in silicon.


## leak codes, the model outside its fit, and the cost of the benches
66. **The first leak-step bench read +-50 nA of noise on a 1.7 nA step.** It held the copier's
   IBC pin through a 1 mOhm resistor, as the splitter's DC bench does, and read the current in
   a transient, where 50 pV of integration error across the resistor is 50 nA. Fix: the pin
   is held by a source with no series resistor, near the voltage that the bias leaves it at
   (one secant step from two operating points), with reltol 1e-6. What is left of the step
   19 us after the code change then reads 0.006 % and 0.14 % at tt.
67. **Device bypass moved the linearity bench's INL by 0.065 LSB.** With `bypass=1` one
   linearity run took 277 CPU-seconds in place of 367 (sample 1, 100 uA range, tt) and read
   INL 0.288 LSB against 0.223. Bypass stays off, as failure 22 found for the held storage
   gates.
68. **The model missed the electrode's change at code 24 by -1.02 % of Ve(10 us) (tt).** The
   first version took region 3's overdrive from a copier run at code 20 and scaled it to code
   24 by the square law (x sqrt(1.2), 417 mV). The copier at code 24 gives 435.8 mV, 1.145
   times code 20's for 1.2 times the current, so the model's tau' came out short and its
   electrode voltage fell by 14.0 mV against the transistors' 5.6 mV. Fix: region 3's held
   current and overdrive come from a copier run at code 24 itself: -0.26 % at tt, -0.24 % at
   ss_cold and -0.26 % at ff_hot.
69. **The unequal-code bench read 1.09 mV before balance where the load held 92.4 mV.** It read
   3 us after the anodic source turned off, as the channel bench does, but with a count the
   first balance pulse starts at once and closes E1's sink a cycle later, so the reading fell
   inside the pulse. Fix: the reading is 0.5 us after the anodic source turns off.
70. **One run of the unequal-code bench took 25.6 CPU-minutes.** The count gave 47 separate
   1 us pulses at PW 200 us, each with its five switching steps, so balance lasted 373 us.
   Fix: the count comes as one pulse with its sink open for the count's microseconds (balance
   138 us, 6.1 CPU-minutes). Separate pulses had also discharged the load through both sinks
   four cycles each, and one pulse does not, so 80 % of the difference left 28.2 mV (PW 200)
   and 39.7 mV (PW 255) to the comparator in the logic bench, more than its 16 pulses remove
   at PW 255 (13.2 mV left). The share is now 33/2^33 of the product (90.9 %), which leaves
   17.3 and 23.1 mV, and 1.4 and 0.6 mV after balance.
71. **The unequal-code deck would have run DECAY 15 and DECAYA 0 for both of its rows.** Its own
   `.param dk = 15` and `.param dka = 0` came after the values that signoff writes for each
   row's `at`, and the last definition wins. Found in the generated deck before the second
   row ran. Fix: the deck has no defaults of its own.

## mirror gate at phase starts and in IDLE
72. **The anodic phase of a code-1 pulse after a code-0 pulse started 13 to 15 % low (1 mA
   range, first 1 us), while the cathodic phase was within 1.5 %.** Cause: the mirror-gate
   precharge ran only while every SRC line was low. INTER holds SRC_DUMP high for 18 us while
   no array drives, so the gate IN rose by about 0.18 V, and code 1's 0.625 uA had to bring
   7 pF back down once the anodic phase began. Fix: the precharge runs while the sequencer's
   PRE is high (PREPARE, REPLICATE and INTER). Figures (channel_code1 in `signoff sim`, copier
   extracted, first 1 us of the anodic phase, before and after): -13.23 and +0.02 % at tt,
   -13.54 and -0.69 % at ss_cold, -15.36 and +1.22 % at ff_hot. The row code1_start_anodic
   (within 5 %) fails the old circuit at every corner. The 1 us window is clean: its start is the sink control's edge, and the
   cathodic phase reads within 0.3 % of its own 5 us mean over the same first microsecond.
73. **IDLE after a pulse drew 57 uW more than IDLE after reset (tt: 162.14 against
   105.06 uW; 54.7 uW more at ss_cold, 66.6 uW at ff_hot).** Cause: in IDLE the precharge
   held the mirror input at about 0.45 uA, and unless the last code was 0 the ten segments
   copied it into the dump, 11.4 uA from VDDH. Fix: the precharge runs only while PRE is
   high, and in IDLE (PRE and every SRC line low, which only IDLE gives) the segment gate
   lines park at VDDH as MOFF parks them at code 0. The idle gate rises in about 8 ns at tt,
   so the skew between PRE falling and SRC_DUMP rising at the end of REPLICATE lifts it by
   4 mV only. This first fix left IDLE after a pulse 0.43 uW above IDLE after reset at
   ff_hot, all of it from VDD (-0.03 and -0.02 uW at tt and ss_cold).
74. **That 0.43 uW at ff_hot was leakage of the H-bridge's own 1.8 V gates.** Cause: RANGE is
   high and MOFF low after a pulse, and the reverse after reset. In IDLE five NOR2 gates (the
   line enables and the steering lines' range gates, 2 um PMOS at L 0.15) then hold one off
   PMOS with the whole rail across it, in place of a stack of two. The H-bridge alone at
   ff_hot (a run of the block with a bench current into IBH) drew 200 nA more from VDD in
   the after-pulse state (122 nA before fix 73, whose MOFF gate added one such NOR2). Fix: in IDLE RANGEB is forced high by a NAND with long-L NMOS,
   and MOFF reaches only a NOR2 of long-L PMOS. The block alone then draws within 0.005 nA in
   both states. Figures (idle_power, IDLE after reset and after a code-48 pulse): 102.79 and
   102.76 uW at tt (105.06 and 162.14 before fix 73), 91.14 and 91.12 uW at ss_cold (93.32 and
   148.03), 118.57 and 118.60 uW at ff_hot (121.11 and 187.70). The 0.036 uW left at ff_hot
   is 15 nA from VDD and 1.3 nA from VDDH. The H-bridge's own 1.8 V side accounts for none of
   it in the block-alone run, so it lies in the other blocks whose registered inputs (ZERO,
   RANGE, the region and the DECAY code) differ between the two states.
75. **The PRE port and the precharge's NOR3 output shared one node inside the H-bridge.**
   Cause: the NOR3's output node was named pre, and SPICE node names are case-insensitive,
   so adding the port PRE tied the top cell's PRE buffer to the NOR3's output, and the two
   disagree in IDLE and INTER. Seen in the netlist, not simulated. Fix: the NOR3's output
   has its own node name, and it now feeds only the idle gate.

## the clean-clone CI run of 2026-12-21 (commit f918a60)
76. **The INL rows missed in two of their ten mismatch samples.** Sample 7 read 0.696 and
   0.722 LSB at tt (100 uA and 1 mA range), 0.853 and 0.880 LSB at ss_cold and 0.524 and
   0.548 LSB at ff_hot; sample 8 read 0.514 and 0.527 LSB at tt and 0.647 and 0.662 LSB at
   ss_cold. The other eight samples read at most 0.474 LSB. In both samples the INL rises
   through each copier region and steps up by 0.08 to 0.26 LSB at codes 13 and 29, so the
   region boundaries carry part of it. The samples are new draws: the mismatch of every
   device follows from the seed and the device's place in the netlist, and the devices
   added to the top cell (PRE's buffer) and to the H-bridge moved every later draw. With
   PRE's buffer moved after the analog blocks as a test, samples 1 to 8 at tt (1 mA) read
   0.106 to 0.233 LSB, sample 7 0.162 LSB, against 0.134 to 0.722 LSB with it in its place,
   so the circuit did not get worse between the two runs: its INL has a tail beyond 0.5 LSB
   that the earlier ten draws did not reach. The buffer stays where it belongs, because an
   order picked for its draws would only hide the tail. Not fixed yet: the rows stand in
   signoff/pending until the cause inside these draws is found (the DAC's binary weights and
   the copier's region steps are the first suspects).
77. **CI does not fit in 30 minutes and 200 CPU-minutes on this machine.** On this machine a
   whole-channel run takes 3.3 to 6 CPU-minutes and one linearity sample 6.1, four to five
   times the figures of failures 22 and 42, and the signoff run of signoff/kulora.toml took
   81 minutes of wall time on 8 cores (4866 s for the rows, 253 s for the planted faults),
   with every core busy, so about 600 CPU-minutes. The 60 linearity runs alone take about
   366 CPU-minutes: each of their 128 control edges costs about 70 time points at four
   Newton iterations of 5.7 ms (13,500 points and 52,000 iterations a run), and the locked
   rows ask for 10 samples on two ranges at three corners. What was tried: trtol 7 on the
   clocked benches (a sixth off a channel run), stopping the channel's runs once BUSY has
   fallen (4.7 to 3.3 CPU-minutes), one open-loop balance pulse in place of 47 (25.6 to 6.1
   CPU-minutes a run, failure 70), and device bypass on the linearity bench, which moved its
   INL by 0.065 LSB (failure 67) and was left off. The time-outs are five times a run alone
   here, so the run completes, but the budget is not met on a machine of this speed.
