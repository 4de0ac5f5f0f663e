Design review
=============

The plan was read by reviewers who had no part in it (findings R1 to R11), and the first
channel as built was read again in its netlists and in whole-channel runs (findings F1 to
F10). P1 to P4 are cases found while building the channel. The signed-off channel was read
again in its netlists, the model, the logic and the flow, with about 25 schematic runs
(findings S1 to S12), and the plan for the two later modes and the rest of the layout was
read against the circuit as built (findings M1 to M5). Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. S11, S12,
M1, M2, M4 and M5 belong to later steps (the layout of every block and the automatic leak
calibration) and stay open here.
Figures name their run: "signoff run" is `signoff run signoff/kulora.toml` on a clean clone,
and "schematic" or "extracted" says which copier the channel benches simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - ss_cold: an NMOS replication switch has about 0.6 V of Vgs against a 0.75 V threshold, about 1 MOhm, loop phase margin about 20 deg
     - high
     - transmission-gate replication and dummy switches (cells/copier.spice)
     - replication_pm at every corner (benches/loop.sp, 81.0 deg at ss_cold); linearity rows at ss_cold
   * - R2
     - four regions span 31:1 against 63:1; code 63 needs 0.66 V of overdrive
     - high
     - five one-hot regions, decoded in rtl/kulora_pkg.sv
     - linearity rows (INL, DNL at the region boundaries) at every corner
   * - R3
     - the DAC node and the copier's X node leave their window at ss_cold and ff_hot; a VDDH-referred 5 V cascode gives a saw-tooth INL
     - high
     - the copier's 5 V cascodes take their gate from a VSS-referred replica (VB5)
     - linearity and compliance rows at ss_cold and ff_hot
   * - R4
     - a cold output stage starves the first 0.2 to 0.5 us of each phase
     - high
     - a dump path warms the mirror for 1 us before each phase (WARM_C, WARM_A); 29.6 pF MIM reservoir on VC
     - function_tt and function (first 5 us of the cathodic phase)
   * - R5
     - the DAC restarts inside replication, so the two phases copy different currents
     - medium
     - PREPARE (4 us) before REPLICATE; the DAC starts 2 us before the interphase replication
     - function_tt, residual
   * - R6
     - inputs changed while busy change the pulse (CODE 48 to 24 leaves about 150 mV)
     - high
     - CODE, RANGE, DECAY and PW are registered on an accepted TRIG; the blocks see only the registers
     - inputs_registered and inputs_registered_residual (benches/channel_change.sp); sequencer_bench cases inputs_in_mid_pulse and capture_edge_*
   * - R7
     - a comparator that never flips gives 64 pulses, about 100 mV
     - medium
     - at most 16 pulses; comparator on through BALANCE; two agreeing reads through a two-flop synchroniser
     - residual at every corner; sequencer_bench cases comparator_stuck_high, comparator_stuck_low and comparator_chattering
   * - R8
     - an electrode driven below VSS at a handover (-0.3 V to -1 V)
     - high
     - make before break at every handover; the comparator's inner inputs at VSS while open
     - electrode_min (channel.emin_v >= -0.3 V) at every corner; sequencer_bench's make-before-break check in every case
   * - R9
     - a stopped clock or an upset state leaves DC into the electrode
     - medium
     - illegal states decode to IDLE; a clock-independent time-out is beyond the specification
     - sequencer_bench cases illegal_state and reset_in_mid_pulse
   * - R10
     - a compliance bench without the DAC would need an ideal current source
     - medium
     - every bench that replicates holds the DAC
     - the bench decks (benches/)
   * - R11
     - code 63 does not fit a rising load; 60 linearity runs exceed the CI time
     - medium
     - each code reads into a bench source at VDDH - 2 V; each bench has a CPU budget
     - headroom row; the wall and CPU time that .ci/run prints
   * - F1
     - code 1 after code 0 on the 1 mA range starts slow: the 7 pF mirror gate, held at VDDH by ZERO, slews on 0.625 uA for over 10 us (inl_1m 0.88, dnl_1m 0.92, code1_from_zero -0.88 LSB at ss_cold)
     - high
     - the H-bridge precharges the mirror's gate, whenever the source is off, to where its input diode carries about 0.4 uA (doc/failures.md, 21)
     - code1_from_zero (-0.04 LSB at every corner), inl_1m and dnl_1m (0.45 and 0.21 LSB worst, ss_cold); the project row code1_start (benches/channel_code1.sp, a code-1 pulse right after a code-0 pulse: -0.46 to 1.00 % over the corners)
   * - F2
     - CI cost 257 CPU-minutes, 232 of them 60 linearity runs of 3.9 minutes
     - high
     - xtrtol=7 and gear in the linearity bench, shorter reads of codes 0 to 2, shorter idle bench (doc/failures.md, 22)
     - the wall and CPU time that .ci/run prints (a clean clone on 8 cores: 1097 s and 135.7 CPU-minutes)
   * - F3
     - the array that does not drive loses 21 mV at replication end (11 % of its current)
     - medium
     - a dump cascode per array carries its current to VDD while another array drives (doc/failures.md, 33)
     - a channel run with the copier's nodes saved (schematic, tt): +0.07 mV and +0.10 mV
   * - F4
     - MOS reservoirs wired drain to node: VB5 dips 1.65 V at ff_hot, the H-bridge's slow fall is 1.2 ns and its line switches overlap
     - high
     - gates on the nodes; VB5 on two 60/20 um MOS capacitors; hb_bufsf on a 6/5 um NMOS (doc/failures.md, 34)
     - channel runs at code 63 (schematic): VB5 dip 11 to 19 mV, no overlap at any corner
   * - F5
     - the H-bridge's segment node floats at 5.71 V at ff_hot after power-up
     - medium
     - the dump line is on whenever neither electrode line is (doc/failures.md, 35)
     - a channel run at ff_hot (schematic): node A at 4.92 V in IDLE, never above VDDH
   * - F6
     - balance reads samples taken 2 and 3 us after enable; a comparator valid at 3 us gives a pulse the wrong way
     - medium
     - the first read waits for the synchroniser, a sample taken 4 us after enable (doc/failures.md, 23)
     - sequencer_bench case comparator_valid_3us; the planted fault balance_reads_early
   * - F7
     - TRIG held high through reset fires a pulse 2.5 us after RST_N rises
     - medium
     - the TRIG synchroniser resets high, so TRIG must be seen low first (doc/failures.md, 24)
     - sequencer_bench case trig_high_through_reset; sequencer_reset
   * - F8
     - a pin moving at the capture edge gives registers that disagree, or PW 0 captured (a 256 us phase)
     - medium
     - ZERO and the region are registered from the captured code; a captured PW of 0 returns to IDLE; inputs hold 3 us after TRIG (doc/failures.md, 25)
     - sequencer_bench cases capture_edge_before, capture_edge_at, capture_edge_after and pw_register_zero
   * - F9
     - replication loop margin estimated at 45 deg (tt) and 20 deg (ss_cold)
     - high
     - measured 40 deg at ss_cold with standard-Vt diode switches near 1 MOhm; now low-Vt transmission gates (doc/failures.md, 36)
     - replication_pm (benches/loop.sp, Tian's probe between IN and INS): 81.0 to 84.2 deg over the corners
   * - F10
     - balance barely exercised: 0.6 mV before balance and one 1.56 mV pulse
     - low
     - the channel bench prints the residual before balance; `make balance` records both over 10 mismatch samples at tt
     - doc/balance.md
   * - P1
     - code 1 cannot charge the storage gates from VSS in a 4 us replication
     - high
     - REPLICATE lasts 16 us and the interphase replicates for its last 16 us
     - code1_from_zero (linearity bench, code 1 right after code 0)
   * - P2
     - code 0 soon after a large pulse leaks through the output mirror's charged gate, which the 1:25 mirror multiplies
     - high
     - ZERO (the H-bridge's MOFF pin) parks every segment's gate at VDDH while the registered code is 0
     - leakage (benches/idle.sp: code 0 right after code 63 at 70 C)
   * - P3
     - the 5 V cascodes' gate VB5 came from a replica at a fifth of their current density and sat anywhere from 1.25 to 1.71 V with mismatch; at the low end the region cascodes left saturation in hold (INL up to 1.8 LSB in 4 of 10 samples)
     - high
     - the replica runs at four times the output cascodes' density at code 63 (doc/failures.md, 41)
     - inl_* and dnl_* rows over 10 mismatch samples at every corner
   * - P4
     - the drawn copier's wiring slows its switch controls to about 10 ns, and a DAC turned off at the edge that ends replication pulls the storage gates down 21 mV (-11.5 % at the phase start)
     - high
     - the DAC stays on through the first hold cycle (WARM_C, WARM_A); a compact floorplan (doc/failures.md, 29 and 30)
     - function_tt and function on the extracted copier: -1.58 to -0.63 % over the corners
   * - S1
     - code 1 after a code-0 pulse, 1 mA range: the anodic phase's first 1 us -13.2 % (tt), -13.5 % (ss_cold), -15.4 % (ff_hot), because the mirror's gate rose 0.18 V in INTER with the precharge off
     - high
     - the precharge runs while PRE is high: PREPARE, REPLICATE and INTER (doc/failures.md, 72)
     - the project row code1_start_anodic (benches/channel_code1.sp): +0.02 % (tt), -0.69 % (ss_cold), +1.22 % (ff_hot), copier extracted
   * - S2
     - VDDH up before VDD: the level shifters' outputs float near VDDH/2, the slow-fall buffers draw 0.52 to 1.07 mA from VDDH, the source lines sit half on and the sinks close only by chance; no bench starts from power-up
     - high
     - a VDD-absent detector on VDDH sets every level shifter to IDLE's state (doc/design.md, 12); VDDH draws 0.7 to 12 nA while VDD is absent
     - powerup_vddh_current, powerup_vddh_current_ramp, powerup_charge_vddh_first, powerup_charge_vdd_first, powerup_first_pulse_vddh_first and powerup_first_pulse_vdd_first at every corner (benches/powerup.sp); planted fault absent_detector_on_vddh
   * - S3
     - IDLE after a code-48 pulse drew 162 uW against 105 uW after reset (tt), the precharge's 0.45 uA copied into the dump by ten segments
     - medium
     - no precharge in IDLE and the segments' gates parked at VDDH (doc/failures.md, 73 and 74); in IDLE the sequencer shows the blocks what reset leaves, ZERO high with the storage gates at VSS (doc/design.md, 16)
     - the project row idle_power_rise (benches/idle_power.sp): -0.012 uW (tt), -0.006 uW (ss_cold), -0.019 uW (ff_hot) against +57.1, +54.7 and +66.6 uW before (signoff run, copier extracted)
   * - S4
     - the datasheet said the inputs may change at any time; they are captured 2 to 3 us after TRIG rises
     - low
     - the datasheet's pins section states a hold time of 3 us after TRIG
     - sequencer_bench cases capture_edge_before, capture_edge_at and capture_edge_after
   * - S5
     - the control bridges drove 1.8 V at every corner, 0.18 V above the buffers' rail at ss_cold and below it at ff_hot
     - low
     - the bridges' high level is the corner's VDD (cells/kulora.spice)
     - every whole-channel bench at ss_cold and ff_hot (the deck that signoff writes carries the corner's vdd)
   * - S6
     - the flow recoded the state into 12 one-hot flops, and one upset of the IDLE flop left every flop at 0 until RST_N
     - high
     - the state register keeps its binary encoding (fsm_encoding none); the flow checks that the synthesised and routed netlists hold four state flops (doc/failures.md, 58)
     - sequencer_upsets (flow.upset_failures, 56 upsets of the routed register in Icarus with the kit's cell models): 0
   * - S7
     - with code_r's reset deleted the reset test passed and ZERO stayed X until the first capture
     - medium
     - the reset test looks at every output for 24 edges after each release, and the logic bench's idle check covers all 32 outputs (doc/failures.md, 59)
     - sequencer_reset; the deletion gives 144 unknowns
   * - S8
     - the model passed model_charge with its overdrive 1.3 times too large (+2.45 %) while its flatness read 5.1 % against 0.81 %; at code 24 the copier's tau' differs from the model's
     - medium
     - the model's overdrive per region from a copier run at the judged code, and a second comparison outside the charge's fit (doc/failures.md, 68)
     - model_change (model.dv_err_pct, code 24 into 2.2 kOhm + 470 nF): -0.26, -0.24 and -0.26 % at tt, ss_cold and ff_hot (signoff sim, copier extracted)
   * - S9
     - a one-flop comparator synchroniser, SETTLE_CYC 3 and a give-up after 200 reads all passed the logic bench
     - medium
     - the bench runs its own cycle model of balance and compares every balance cycle (doc/failures.md, 60)
     - planted faults comparator_one_flop, settle_three_cycles and give_up_late (42, 7817 and 264 failed checks)
   * - S10
     - the planted fault splitter_bits_inverted was caught only because DECAY 0 leaked 15 steps into the row's baseline, and its header described another effect
     - low
     - DECAY 0 and DECAY 10 are each measured against the park's current with the park open; the header says what the patch does
     - splitter_leak and splitter_leak_off; under the fault 0.57 nA and 1.70 nA (tt)
   * - S11
     - nothing checks the copier's matching: its memory halves redrawn A A B B C C pass LVS and copier_function
     - medium
     - open: belongs to the redraw of the copier by hand
     - none yet
   * - S12
     - LPKB couples 0.203 fF to GA and 0.002 fF to GB, so MB holds 0.075 % less than MA (extracted, tt)
     - low
     - open: belongs to the redraw of the copier by hand
     - none yet
   * - M1
     - a decision error of 10 mV spans several DECAY codes at short widths and on the 100 uA range
     - high
     - open: belongs to the automatic leak calibration
     - none yet
   * - M2
     - phases without signal drive the calibrated codes to their limits
     - high
     - open: belongs to the automatic leak calibration
     - none yet
   * - M3
     - DECAY 15 against DECAYA 0 at code 48, PW 200 us leaves 92 mV before balance, and 16 balance pulses remove at most 25 mV
     - high
     - BALANCE starts with one open-loop pulse of a computed count of microseconds toward the phase with more leak, then balances on the comparator (doc/design.md, 14; doc/failures.md, 70)
     - residual_split_cathodic and residual_split_anodic (benches/channel_split.sp, DECAY 15 against DECAYA 0 and the reverse, PW 200 us): -1.27 and 1.51 mV at tt, -1.36 and 1.66 mV at ss_cold, -0.56 and 0.90 mV at ff_hot, from 92.4 mV before balance (signoff run, copier extracted); leak_step 0.14 to 0.99 % of the splitter's step left when ANODIC begins; sequencer_bench cases for unequal codes and the count over every code pair
   * - M4
     - the anodic decision of a calibration reads the electrode's change with the wrong sign
     - high
     - open: belongs to the automatic leak calibration
     - none yet
   * - M5
     - the control inverters of the top cell are in no drawn block, so the core's LVS cannot match
     - medium
     - open: belongs to the layout of every block
     - none yet
