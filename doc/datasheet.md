# Kulora: single-channel biphasic current stimulator on SKY130

Kulora drives one pair of electrodes with charge-balanced biphasic current pulses for
implantable or wearable neuromuscular stimulation. A 6-bit DAC sets the amplitude, on a
100 uA or a 1 mA full scale. A current copier holds the DAC's current on storage gates for
each phase, and a sub-nanoamp leak drains one storage gate through the phase, so the
current decays and the electrode voltage stays flat instead of climbing with the double
layer's charge. A cascoded 5 V H-bridge delivers the current, a comparator reads the
residual voltage after the pulse and the sequencer balances it with short pulses.

    IREF ──► bias ──┬─► dac ──I_DAC──► copier (+ splitter) ──Icp──► hbridge ──► E1, E2 ──► load
                    │     ▲ D, EN         ▲ REP, A/B/C_ON, LEAK, REG, DECAY, ZERO         │
                    │     │               │              ▲ SRC_*, SNK_*, RANGE, MOFF      │
                    └─────┼───────────────┼──────────► comparator ◄── E1, E2 (balance) ───┘
                          │               │              │ cmp
    CLK, RST_N, TRIG, CODE, RANGE, DECAY, PW ─► sequencer ─► every control pin

## Pins
| Pin | Type | Direction | Domain | Function |
|---|---|---|---|---|
| VDDH | supply | - | 5 V (4.5 to 5.5 V) | output stage, its level shifters and 5 V biases |
| VDD | supply | - | 1.8 V (1.62 to 1.98 V) | DAC, copier, comparator, bias and logic |
| VSS | ground | - | - | common ground |
| IREF | analog | in | 1.8 V | 10 uA reference current sourced into the pin |
| CLK | digital | in | 1.8 V | 1 MHz clock; every time in the sequence is counted in its cycles |
| RST_N | digital | in | 1.8 V | asynchronous reset, active low |
| TRIG | digital | in | 1.8 V | a rising edge starts one pulse; counts only after TRIG was seen low after reset, and is ignored while BUSY |
| CODE5..CODE0 | digital | in | 1.8 V | amplitude, LSB = full scale / 64 (15.625 uA or 1.5625 uA) |
| RANGE | digital | in | 1.8 V | full scale: 0 = 100 uA, 1 = 1 mA |
| DECAY3..DECAY0 | digital | in | 1.8 V | cathodic leak setting, 0 = constant current; the leak is DECAY x about 0.12 nA |
| DECAYA3..DECAYA0 | digital | in | 1.8 V | anodic leak setting, as DECAY; equal to DECAY for today's symmetric pulse |
| PW7..PW0 | digital | in | 1.8 V | width of each phase in us (1 to 255); 0 gives no pulse |
| E1, E2 | analog | out | 5 V | electrode pins: the cathodic phase sinks at E1 and sources at E2 |
| BUSY | digital | out | 1.8 V | high from an accepted TRIG to the end of balance |

CODE, RANGE, DECAY, DECAYA and PW are captured at the third rising CLK edge after TRIG
rises, the edge at which BUSY rises, which is 2 to 3 us after TRIG's edge. They must be
stable from TRIG's rising edge until BUSY is high, a hold time of 3 us after TRIG. From then
on the pulse uses the captured values, and the pins may change freely until the next TRIG.

## Default conditions
Unless a row says otherwise: VDD = 1.8 V, VDDH = 5 V, 27 C, typical process, IREF = 10 uA,
CLK = 1 MHz, CODE = 48, RANGE = 1 (1 mA full scale), DECAY = 10, PW = 100 us, and the
bench load of 3.7 kOhm in series with 240 nF between E1 and E2. The corners are tt (the
default conditions), ss_cold (slow process, 0 C, VDD = 1.62 V, VDDH = 4.5 V, high
resistance and capacitance) and ff_hot (fast process, 70 C, VDD = 1.98 V, VDDH = 5.5 V,
low resistance and capacitance).

## Operation
One pulse runs through these states, one clock cycle a microsecond.

| State | Cycles | What happens |
|---|---|---|
| IDLE | - | E1 and E2 at VSS, source off, DAC off; the blocks see what reset leaves (ZERO high, so the copier's storage gates sit at VSS and the output mirror's gates at VDDH; the smallest region, RANGE 0, DECAY 0) |
| PREPARE | 4 | DAC on and settling; the mirror's gate is precharged; a captured PW of 0 returns to IDLE |
| REPLICATE | 16 | all three copier arrays copy the DAC's current; the precharge goes on |
| WARM_C, MBB_C | 2 | the held current flows into the dump, then is steered to E2 while E2's sink is still closed |
| CATHODIC | PW | current from E2 to E1 through the load; the leak, at DECAY, drains array A's storage gate |
| INTER | 18 | source into the dump and the mirror's gate precharged; the splitter takes DECAYA one cycle in; the arrays copy the DAC again in the last 16 cycles |
| WARM_A, MBB_A | 2 | as WARM_C and MBB_C, toward E1 |
| ANODIC | PW | current from E1 to E2; the leak, at DECAYA, drains array B's storage gate |
| BALANCE | - | with unequal codes, first one open-loop pulse of half the current toward the phase with more leak, as many microseconds long as the computed count; then the comparator reads V(E1) - V(E2) with no current flowing, and two agreeing reads give a 1 us pulse of half the current toward zero; stops when the sign flips or after 16 such pulses |

The interphase, from the end of the cathodic current to the start of the anodic current, is
20 us.

With unequal codes the two phases deliver unequal charges. The sequencer computes the
difference from DECAY, DECAYA and PW with tau' = 8880 us / DECAY (the bench load's trim), in
units of balance pulses (half the current for 1 us, so the amplitude cancels), and gives
33/2^33 of the product, 90.9 % of it, as the count. The count is 0 below PW 28 us and at
most 85 (DECAY 15 against DECAYA 0 at PW 255). At code 48 on the 1 mA range, DECAY 15 and
DECAYA 0 with PW 200 us leave 92.4 mV before balance; the count gives a 54 us pulse and the
comparator the rest (residual_split_cathodic, schematic blocks with the copier extracted,
tt).

### Power-up
Either supply may come first. While VDD is absent the H-bridge parks its 5 V side in IDLE's
state (source and mirror off, E1 and E2 tied to VSS), and VDDH draws at most 12 nA (ff_hot).
RST_N must be held low until both supplies are up. With 20 us supply ramps, reset may be
released as soon as both supplies are at their levels, so the wake-up time is 0 at every
corner: the first pulse, with TRIG 3 us after the release, is within the function_tt row's
5 % at every corner and in either order. The copier's VB5 is still settling then, and the
first pulse reads up to 1.8 % below a settled one (ss_cold, VDDH first). With 2 us ramps the
same pulse at ss_cold is -4.88 % with VDDH first and -1.85 % with VDD first.

| Corner | VDDH first, released at once | VDD first, released at once | VDDH first, released 20 us later | settled (function) |
|---|---|---|---|---|
| tt | -1.86 % | -1.09 % | -1.15 % | -1.04 % |
| ss_cold | -3.37 % | -1.63 % | -1.80 % | -1.58 % |
| ff_hot | -0.44 % | -0.30 % | -0.24 % | -0.63 % |

The figures are the powerup bench's amp_err_pct (first 5 us of the cathodic phase against
750 uA), with the copier extracted. The settled column is the datasheet's function row.

## Parameters
Min and max are over the three corners and, where a row has them, the mismatch samples; typ
is at tt (the mean of the samples where there are several). The source says what was
simulated: the channel benches run the copier's extracted layout (capacitance only) with the
other blocks as schematics.

<!-- parameters -->
Generated by tools/datasheet.tcl from the clean-clone CI run of 2026-12-21 (commit f918a60); edit the generator, not this table.

| Parameter | Min | Typ | Max | Unit | Limit | Conditions | Source |
|---|---|---|---|---|---|---|---|
| inl_100u | 0.080 | 0.307 | 0.853 | LSB | max 0.5 | largest \|INL\| over codes 0..63, end-point line, output current at the electrode pins into a bench source holding the rail minus the load voltage at 2 V, 100 uA range, decay off, no trim | transistors, copier extracted |
| dnl_100u | 0.038 | 0.112 | 0.271 | LSB | max 0.5 | largest \|DNL\| over codes 1..63, LSB from the end-point line, 100 uA range, decay off, no trim | transistors, copier extracted |
| inl_1m | 0.116 | 0.289 | 0.880 | LSB | max 0.5 | largest \|INL\| over codes 0..63, end-point line, output current at the electrode pins into a bench source holding the rail minus the load voltage at 2 V, 1 mA range, decay off, no trim | transistors, copier extracted |
| dnl_1m | 0.068 | 0.115 | 0.269 | LSB | max 0.5 | largest \|DNL\| over codes 1..63, LSB from the end-point line, 1 mA range, decay off, no trim | transistors, copier extracted |
| leakage | 12.5 | 12.9 | 12.9 | nA | max 50 | largest \|current\| into the load at code 0, in the cathodic and the anodic phase, 1 mA range, at 70 C | transistors, copier extracted |
| flatness | 0.487 | 0.523 | 0.809 | % | max 5 | largest \|Ve(t) - Ve(10 us)\| / Ve(10 us) for t in 10..200 us of a 200 us cathodic phase, code 48, 1 mA range, bench load 3.7 kOhm + 240 nF, at the decay setting that the bench's trim search picks at that corner; copier extracted once drawn | transistors, copier extracted |
| headroom | 0.119 | 0.125 | 0.137 | % | min -1, max 1 | (I at 2 V minus I at 0.7 V) / I at 2 V, where the volts are the rail minus the voltage across the load, code 48, 1 mA range, decay off, with the rail at 4.5 V | transistors, copier extracted |
| residual | 1.53 | 1.53 | 1.57 | mV | min -50, max 50 | voltage across the load's capacitor, read as V(E1) - V(E2) with no current flowing, at the end of the balance phase after a biphasic pulse of 100 us phases, code 48, 1 mA range; whole channel with the sequencer | transistors, copier extracted |
| comparator_offset | -4.35 | 0.131 | 4.59 | mV | min -50, max 50 | the balance comparator's input offset at the balance common mode, mean -3 sigma and mean +3 sigma over 30 mismatch samples | transistors, schematic |
| overhead_power | 0.272 | 0.272 | 0.272 | mW | max 0.4 | P(VDD) + VDDH * (I(VDDH) - I(load)), averaged over the 100 us cathodic phase at code 48, 1 mA range | transistors, copier extracted |
| function_tt | -1.05 | -1.05 | -1.05 | % | min -5, max 5 | load current averaged over the first 5 us of the cathodic phase, against 48 x 15.625 uA, whole channel with the sequencer, code 48, 1 mA range | transistors, copier extracted |
| function | -1.59 | -1.05 | -0.570 | % | min -10, max 10 | the same amplitude error at every corner: the whole channel with its sequencer delivers its pulse | transistors, copier extracted |
| replication_pm | 81.0 | 82.8 | 84.2 | deg | min 60 | phase margin of the copier's replication loop, the least over the lowest and the highest code of each array region | transistors, copier extracted |
| model_charge | 0.005 | 0.005 | 0.040 | % | min -3, max 3 | (Q model - Q transistors) / Q transistors for the charge of a 200 us cathodic phase, code 48, 1 mA range, into the bench load; the model's parameters come from block simulations at the same corner | model against transistors, copier extracted |
| sequencer_bench | 0 | 0 | 0 |  | max 0 | failed checks of the sequencer's self-checking bench around the channel's model | RTL in Icarus |
| sequencer_reset | 0 | 0 | 0 |  | max 0 | outputs that are unknown after reset in the Icarus reset test | RTL in Icarus |
| flow_violations | 0 | 0 | 0 |  | max 0 | detailed-route DRC and antenna violations of the sequencer through the kit's stock OpenROAD flow | routed netlist, OpenROAD |
| flow_setup_slack | 796 | 796 | 796 | ns | min 0 | worst setup slack of the routed sequencer at the slow and the fast library, with a 5% derate | routed netlist, OpenROAD |
| flow_hold_slack | 0.237 | 0.237 | 0.237 | ns | min 0 | worst hold slack of the routed sequencer at the slow and the fast library, with a 5% derate | routed netlist, OpenROAD |
| electrode_min | -0.019 | -0.019 | -0.009 | V | min -0.3 | least voltage of E1 and E2 over a whole pulse with balance (make before break at every handover), code 48, 1 mA range | transistors, copier extracted |
| code1_from_zero | -0.023 | 0.018 | 0.053 | LSB | min -0.5, max 0.5 | the step from code 0 to code 1 on the 1 mA range, code 1 replicated in the sequencer's 16 us from storage gates that code 0 held at VSS | transistors, copier extracted |
| code1_start | -0.518 | 0.028 | 1.07 | % | min -10, max 10 | load current over the first 5 us of the cathodic phase of a code-1 pulse (PW 10 us) that follows a code-0 pulse, against 1 x 15.625 uA, 1 mA range, whole channel with the sequencer: the output mirror's gate comes down from where code 0 parked it | transistors, copier extracted |
| code1_start_anodic | -0.694 | 0.023 | 1.22 | % | min -5, max 5 | load current over the first 1 us of the anodic phase of the same code-1 pulse, against 1 x 15.625 uA, 1 mA range, whole channel with the sequencer: the output mirror's gate is held through INTER | transistors, copier extracted |
| idle_power_rise | -0.019 | -0.012 | -0.006 | uW | max 0 | P(VDD) + P(VDDH) in IDLE from 20 to 40 us after the balance of a pulse at code 48, 1 mA range, DECAY 10, PW 100 us, minus the same in IDLE after reset, one run: IDLE after a pulse draws no more than IDLE after reset | transistors, copier extracted |
| inputs_registered | -1.56 | -1.03 | -0.562 | % | min -5, max 5 | the first 5 us of the cathodic phase against 48 x 15.625 uA when CODE, RANGE, DECAY and PW change in mid-pulse (to 24, 0, 15 and 20): the registered inputs give the same pulse | transistors, copier extracted |
| inputs_registered_residual | 1.52 | 1.52 | 1.56 | mV | min -50, max 50 | the residual of the same pulse with its inputs changed in mid-pulse | transistors, copier extracted |
| splitter_leak | 1.10 | 1.12 | 1.16 | nA | min 0.9375, max 1.5625 | the model's leak parameter: the splitter's leak at DECAY 10, drawn through the copier's park with the bias block's IS, against the baseline with the park open, and against 10 x 0.125 nA within the 25 % that the bias block allows its IS output | transistors, copier extracted |
| leak_step | 0.091 | 0.141 | 0.987 | % | max 2 | what is left of the splitter's leak step 19 us after its code changes from 0 to 15 and from 15 to 0 (the worse of the two), with the leak in the park as in INTER, against the settled step; the anodic phase's leak switch closes 19 us after the change | transistors, copier extracted |
| splitter_leak_off | 0.003 | 0.003 | 0.004 | nA | max 0.0625 | the splitter's leak at DECAY 0, drawn through the copier's park, against the baseline with the park open: at most half a DECAY step | transistors, copier extracted |
| residual_split_cathodic | -1.36 | -1.27 | -0.564 | mV | min -50, max 50 | the residual after balance of a pulse with DECAY 15 and DECAYA 0 (the cathodic phase delivers less), code 48, 1 mA range, PW 200 us; balance starts with its computed count of open-loop pulses | transistors, copier extracted |
| residual_split_anodic | 0.900 | 1.51 | 1.66 | mV | min -50, max 50 | the residual after balance of a pulse with DECAY 0 and DECAYA 15 (the anodic phase delivers less), code 48, 1 mA range, PW 200 us | transistors, copier extracted |
| model_change | -0.260 | -0.256 | -0.237 | % | min -1, max 1 | the model's change of the electrode voltage from 10 us to the end of a 200 us cathodic phase minus the transistors', in % of the transistors' Ve(10 us), at code 24 into 2.2 kOhm + 470 nF with DECAY 10: a case outside the fit of model_charge, with region 3's held current and overdrive from the copier alone at code 24 | model against transistors, copier extracted |
| sequencer_upsets | 0 | 0 | 0 |  | max 0 | upsets of the routed sequencer's state register after which it does not return to IDLE, or its next pulse differs from one before any upset: every unused code for one cycle in IDLE and in the cathodic phase, and each bit of each state flipped for one cycle, simulated in Icarus on the flow's routed netlist with the kit's cell models | routed netlist, OpenROAD |
| powerup_vddh_current | 0.001 | 0.002 | 0.012 | uA | max 2 | mean VDDH current while VDD is absent: VDDH ramped from 0 in 20 us with VDD at 0, read over the 15 us before VDD's ramp; 2 uA at 5.5 V is 11 uW, under 3 % of the overhead power allowed while the channel runs | transistors, copier extracted |
| powerup_vddh_current_ramp | 6.34 | 8.27 | 10.4 | uA | max 20 | mean VDDH current over VDD's 20 us ramp, VDDH up first: the bias block's 15 uA branch into IBH starts in this window, and the rest is the level shifters handing over from the forced state | transistors, copier extracted |
| powerup_charge_vddh_first | 0.000 | 0.000 | 0.000 | nC | max 2.4 | \|charge into the bench load\| from zero supplies to the reset release, VDDH ramped first: 2.4 nC moves the load's 240 nF by 10 mV, a fifth of the residual row's 50 mV | transistors, copier extracted |
| powerup_charge_vdd_first | 0.000 | 0.000 | 0.000 | nC | max 2.4 | the same charge with VDD ramped first | transistors, copier extracted |
| powerup_first_pulse_vddh_first | -3.37 | -1.86 | -0.437 | % | min -10, max 10 | load current over the first 5 us of the cathodic phase of the first pulse after power-up (VDDH first, reset released as both supplies are up, TRIG 3 us later), against 48 x 15.625 uA, 1 mA range | transistors, copier extracted |
| powerup_first_pulse_vdd_first | -1.63 | -1.09 | -0.302 | % | min -10, max 10 | the same first pulse with VDD ramped first | transistors, copier extracted |

<!-- end of parameters -->

In the same run the copier alone (signoff/copier.toml, extracted) holds copier_function, the
current that arrays A and C hold 10 us after replicating code 48's 45 uA, against two thirds
of it: 0.034 % at tt, -0.057 % at ss_cold and 0.229 % at ff_hot (limit +-5 %). The stretch
rows are left out of the table above. Flatness within 3 % is met at every corner (worst
0.81 %). The INL rows are not met in that run: two of the ten mismatch samples (7 and 8) read
up to 0.853 LSB (100 uA range) and 0.880 LSB (1 mA range) at ss_cold, while the other eight
read at most 0.474 and 0.342 LSB. They stand in signoff/pending (doc/failures.md, 76). INL
within 0.3 LSB, the stretch row, is missed at every corner on both ranges.

## Curves
![One pulse with decay on and off](pulse.png)

One biphasic pulse at code 48 on the 1 mA range into the bench load, with DECAY 10 and with
DECAY 0, at tt. Transistors with the copier extracted, from `make pulse` on commit 197cfd1. With DECAY 10 the
electrode voltage stays flat through each phase; with DECAY 0 it climbs with the double
layer's charge.

![Electrode voltage against DECAY](decay_curves.png)

The electrode voltage over a 200 us cathodic phase at the bench load for DECAY 0 to 15. Model,
with the parameters that the model bench fitted at tt, from `make decay-loads`.

![INL and DNL on both ranges](linearity.png)

INL and DNL over the 64 codes on both ranges, the ten mismatch samples at tt. Transistors
with the copier extracted, from the linearity records of the CI run named under Parameters
(`make datasheet`).

![The loads that DECAY covers](decay_loads.png)

The DECAY code that keeps the electrode voltage flattest for each load of access resistance
and double layer, with the loads that no code holds within 5 % in grey and the bench load
ringed. Model, tt parameters, from `make decay-loads`; doc/decay_loads.md gives each cell's
flatness.

| Access resistance | 120 nF | 180 nF | 240 nF | 330 nF | 470 nF | 680 nF | 1000 nF | 1500 nF |
|---|---|---|---|---|---|---|---|---|
| 1.8 kOhm | - | - | - | 15 | 11 | 7 | 5 | 3 |
| 2.7 kOhm | - | - | 14 | 10 | 7 | 5 | 3 | 2 |
| 3.7 kOhm | - | 14 | 10 | 7 | 5 | 4 | 2 | 2 |
| 4.7 kOhm | 15 | 11 | 8 | 6 | 4 | 3 | 2 | 1 |

A dash marks a load whose time constant is shorter than the fastest decay that DECAY 15
gives, so no code holds it within 5 %. Loads with more capacitance or resistance than the
grid need codes below 1 and are held by DECAY 1 or 0 less well.

![The copier's layout](copier_layout.png)

The copier with its splitter as drawn by layout/copier.tcl (`make layout`), 0.070 mm2: the
memory halves in common centroid with dummies, the storage MIMs between dummy MIMs, the
splitter ladder in one row, and the 5 V devices in one thick-oxide area.

![The sequencer routed](sequencer_layout.png)

The sequencer through the stock OpenROAD flow on sky130hd, from the clean-clone CI run of
2026-12-21 (commit f918a60): 1,262 instances with the tap cells, 9,563 um2 of standard
cells, on a die of 26,463 um2. The balance count's multiplier takes most of the area that the
block gained over the 339 cells it had before.

## Model
model/kulora.va (OpenVAF) models both phases for the records that are too long for the
transistors. The time into each phase is the integral of its control voltage, which the deck
drives with real edges.

    Icp(t) = I0/2 (1 + x^2),  x = max(1 - t/tau', 0),  tau' = C Vov / (DECAY x I_step)
    Iout   = ratio x Icp x (1 + lambda (Vh - 2 V)) x tanh(Vh / vsat),  Vh = VDDH - V(E)

The cathodic phase sources into E2 with MA's overdrive Vov and DECAY, and the anodic phase
into E1 with MB's overdrive Vova and DECAYA. The bench model takes every parameter from block
runs at the same corner, with the copier extracted, and compares the model with the
transistor channel twice: the charge of the phase it is fitted on (row model_charge), and the
change of the electrode voltage from 10 us to the phase's end at code 24 into 2.2 kOhm and
470 nF (row model_change). The copier's overdrive does not follow the square law between
the codes of a region (435.8 mV at code 24 against 380.7 mV at code 20 in region 3, tt), so
the model holds at the codes where it is fitted, 48 (region 4) and 24 (region 3).

| Parameter | Block run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| I0 (uA) | copier at code 48 into the H-bridge's input | 29.820 | 29.703 | 29.960 |
| tau' (us), DECAY 10, cathodic | fit of MA's decay | 905.3 | 919.5 | 903.3 |
| tau' (us), DECAY 10, anodic | fit of MB's decay after the interphase | 931.6 | 941.7 | 935.8 |
| tau' (us), DECAY 10, code 24 | fit of MA's decay, region 3 | 985.9 | 1012.1 | 972.3 |
| leak at DECAY 10 (nA) | splitter through the copier's park, from the park open | 1.121 | 1.100 | 1.159 |
| storage capacitance C (pF) | leak over the storage gate's slope | 2.496 | 2.670 | 2.324 |
| overdrive Vov (mV), MA | tau' times the gate's slope | 406.7 | 378.7 | 450.4 |
| overdrive Vova (mV), MB | as Vov, MB's gate | 416.5 | 386.3 | 464.3 |
| overdrive (mV), code 24 | as Vov, region 3 | 435.8 | 410.6 | 476.4 |
| mirror ratio, 1 mA range | H-bridge at 2 V of headroom | 25.013 | 24.978 | 25.025 |
| compliance scale vsat (mV) | H-bridge, headroom swept to 25 mV | 130.7 | 125.9 | 139.8 |

These come from `signoff sim signoff/kulora.toml model --corner CORNER` (model, copier
extracted); the CI run's model_charge and model_change figures are in the parameter table.

## Sequencer
rtl/sequencer.sv is synchronous to CLK, with an asynchronous active-low reset. TRIG, and the
comparator's output, pass two-flop synchronisers, and CODE, RANGE, DECAY, DECAYA and PW are
captured on the synchronised TRIG edge. A TRIG edge counts only after TRIG was seen low after
reset. The state register keeps its binary encoding through synthesis
(`fsm_encoding = "none"`), and every unused state code returns to IDLE at the next edge; the
flow upsets the routed register in every unused code and every single bit of every state,
and each time the register returns to IDLE and the next pulse is the same as before any upset
(row sequencer_upsets). The balance count is formed after capture by a right-shift multiply
in one 40-bit register (76 cycles, before BALANCE for every PW that gives a count). The logic
bench checks every output every cycle against the timeline above and against its own cycle
model of balance, in 31 cases (changed inputs, unequal codes both ways and the count over
every code pair at six widths, stuck and slow comparators, PW 0, 1 and 255, TRIG while busy
or through a reset, illegal states, reset in mid-pulse). The routed block (see Curves) closes
at the slow and the fast library with a 5 % derate; its figures are in the parameter table.

## Blocks
The sequencer's inputs and the comparator's output enter the logic through bridges with
thresholds of 0.6 and 1.2 V, as they would enter its synthesised gates. Every sequencer output
leaves its bridge (2 ns edges) through a kit inverter that drives the block's control pin,
never a switch's gate directly.

### bias
Every bias current of the channel is copied from IREF. IREF (10 uA) flows into a cascoded
NMOS diode of four W5/L4 units under a W10/L0.5 cascode, closed from the cascode's drain.
The outputs are copies of that unit (2.5 uA each). IB_DAC is four units under a cascode of
the reference's density, so both sides see the same Vds and the copy is 1:1 within 2 %. VCN,
the NMOS cascode gate, is a narrow NMOS diode fed 2 uA from the PMOS mirror. The PMOS
mirror's own feed is an uncascoded NMOS copy, so no state with VCN at VSS can hold.

| Port | Direction | Domain | Description |
|---|---|---|---|
| IREF | in | 1.8 V | 10 uA from the bench (with its 10 MOhm); the pin sits at about 0.6 V |
| IB_DAC | out | 1.8 V | sinks 10 uA from the DAC's IB; compliance down to about 0.3 V |
| IB_CMP | out | 1.8 V | sinks 5 uA from the comparator's IB (0.6 to 1.5 V); may sit in triode at 0 A |
| IS_SPL | out | 1.8 V | sources 1 uA into the splitter's IS (0.3 to 0.9 V) |
| IB_CP | out | 1.8 V | sources 2 uA into the copier's IBC (0.6 to 1.4 V) |
| IB_HB | out | 5 V | sinks 15 uA from the H-bridge's IBH (VDDH - 2.5 to VDDH - 1.0 V) through a 5 V cascode |
| VDD, VDDH, VSS | supply | | VDDH carries only IB_HB |

Budget lines:
- 1.8 V bias power 40 uW. Besides the branch currents the block draws 4 uA from VDD (the PMOS
  diode's 2 uA and the VCN branch's 2 uA).
- IB_DAC within 2 % of IREF at every corner, the other outputs within 25 %.

### dac
A 6-bit binary-weighted current-steering DAC with cascoded PMOS unit cells. Bit k steers
2^k units of 0.9375 uA (LSB = IB x 3/32) to OUT when Dk is high, or to the dump when it is
low. The units copy a cascoded PMOS diode of 32 fingers of 2.5/8 um that carries IB. A unit
is one device of three such fingers, so LSB / IB = 3/32 by construction, and every device of
the ratio has the same finger width (the same model bin and narrow-width shift). The 63 units
are 63 separate instances, one mismatch draw each. One 60 um2 device matches as well as three
of 20 um2, and simulates three times faster.

With EN low, G is at VSS, the IB branch and the cascode-bias branch are cut, and cascodes
and switches are off, so no current flows from VDD. When EN rises the diode pulls G up from
VSS with its full overdrive (tens of uA), and the gate node (about 25 pF) settles in about
1.5 us instead of slewing down at 10 uA. The dump is a diode-connected NMOS to VSS (0.77 V at
29 uA, tt), inside the copier's IN window.

| Port | Direction | Domain | Description |
|---|---|---|---|
| IB | in | 1.8 V | the bias sinks 10 uA here (IB_DAC); the pin sits at G: 0.40 V (ss_cold), 0.63 V (tt), 0.88 V (ff_hot) |
| D0..D5 | in | 1.8 V logic | active high; the complements are made inside |
| EN | in | 1.8 V logic | low: off (under 10 nA from VDD); high: on |
| OUT | out | 1.8 V | code x 0.9375 uA sourced; compliance 0.5 V to VDD - 0.5 V |
| VDD, VSS | supply | | |

Budget lines:
- Start: within 0.1 LSB 3 us after enable.
- OUT up to VDD - 0.5 V at ss_cold.
- Unit sigma at most 1 % (0.85 % here, from a 50-unit mismatch run); output compression at
  most 0.05 LSB over 0.5 V to VDD - 0.5 V.
- Headroom: VDD - OUT >= 0.5 V holds the unit's Vsd (0.23 to 0.26 V), the cascode's Vsd
  (at least 0.2 V at OUT = VDD - 0.5 V) and the switch (under 10 mV).
- Off state: every PMOS that can see VDD across it while off has L >= 0.25 um, because a 1.8 V
  PMOS at L = 0.15 um leaks about 24 nA/um at ff_hot.

### comparator
A continuous-time comparator for active charge balancing. Two 5 V NMOS switches connect the
electrode pins to the inner inputs only while EN is high. While EN is low the inner inputs
are tied to VSS and every branch is off. A PMOS input pair (the 1.8 V PMOS needs about 1 V of
Vsg, so its sources sit near 1 V with the inputs at VSS +- 150 mV) drives an NMOS mirror load,
and an NMOS common-source stage and three inverters give a rail-to-rail output.

| Port | Direction | Domain | Description |
|---|---|---|---|
| E1 | in | 5 V | electrode 1, read near VSS (-0.15 to +0.15 V while EN is high) |
| E2 | in | 5 V | electrode 2, read near VSS |
| EN | in | 1.8 V logic | high: switches closed and comparator biased; low: off, at most 10 nA from VDD |
| OUT | out | 1.8 V logic | high when V(E1) > V(E2); low while EN is low |
| IB | in | 1.8 V | the bias block sinks 5 uA (a PMOS diode from VDD, cut while EN is low) |
| VDD, VSS | supply | | |

Budget lines:
- Residual: 3 sigma offset at most 12 mV (the row comparator_offset holds the mean +- 3 sigma
  of 30 mismatch samples within +-50 mV at each corner).
- Resolves a 2 mV input within 2 us, valid 3 us after EN rises; on for the whole BALANCE state.
- Inner inputs tied to VSS while the isolation switches are open.
- Off in the phases, so no power budget while EN is low (at most 10 nA).

### splitter
A programmable sub-nanoamp leak for the copier's decay: a MOS R-2R current splitter (after
the thesis "Design of integrated neural/muscular stimulators", section 3.2.2, Fig. 3.8).
Every transistor shares one gate, so the channel current of each is f(VG, Vs) - f(VG, Vd) and
the ladder divides its input current in exact ratios of the unit geometry, in weak or strong
inversion alike. Thirteen halving stages bring IS = 1 uA down to IS/1024 .. IS/8192, and the
four smallest shunt arms are steered by DECAY[3:0] to LEAK or to a dump at VDD:

    I(LEAK) = DECAY x IS/8192 = DECAY x 0.122 nA   (0.122 to 1.83 nA)

Every arm ends on a saturated drain (LEAK at 0.5 to 1.3 V, the dump at VDD), so the ratio does
not depend on where LEAK sits. The ladder's unit is an nfet_01v8 of W1/L4. The diode arm at
n1 carries IS and sets the gate voltage, and the rest of the ladder carries another IS.

| Port | Direction | Domain | Description |
|---|---|---|---|
| IS | in | 1.8 V | 1 uA sourced in by the bias block; the pin sits at the ladder gate, 0.6 to 0.9 V |
| DECAY0..DECAY3 | in | 1.8 V logic | leak setting, LSB first; 0 = no leak |
| LEAK | out | 1.8 V | sinks DECAY x IS/8192 from a node at 0.5 to 1.3 V (the storage gate) |
| VDD, VSS | supply | | |

Budget lines:
- I_leak = DECAY x about 0.125 nA (0.125 to 1.9 nA).
- tau' = C Vov / I_leak reaches 888 us at code 48 near mid-range DECAY at every corner.
- Splitter power 5 uW (here 2 x IS from VDD, about 3.6 uW).

### copier
A current copier with an exponentially decaying output: three equal switched arrays MA, MB
and MC of standard-Vt 1.8 V NMOS memory transistors (thesis "Design of integrated
neural/muscular stimulators", section 3.2.2). In replication (REP) each array is
diode-connected at IN through transmission gates and takes I_DAC/3. Its gate voltage stays
on a storage gate, each on its own MIM (C1, C2, C3). In hold, A_ON, B_ON and C_ON turn on each
array's 5 V output cascode, so OUT sinks 2/3 I_DAC (cathodic A + C, anodic B + C) or 1/3
(balance, C alone). An array that is off while another drives sinks its current from VDD
through its dump cascode, so its drain stays at the hold voltage. LEAK_A (LEAK_B) lets the
splitter drain GA (GB) linearly, so that

    I(t) = I0/2 (1 + (1 - t/tau')^2),   tau' = C Vov / I_leak

Each array has five memory transistors, one a region (REG0..REG4, one-hot), sized in ratio to
the region's mean current so that Vov stays within 0.30 to 0.46 V. Each memory transistor
has its own 1.8 V cascode of four times its W/L, so the current density is the same in every
region and the memory drain D sits at one voltage, set by the bias replica (about 0.42 V at
tt). The region is chosen by switching the cascode gates between VCAS and VSS, and the memory
drain is the same in replication and hold. The storage capacitance is 1.4 pF of MIM plus about
0.85 pF of memory gates, 2.25 pF in all.

| Region | Codes | Array current | Memory W/L |
|---|---|---|---|
| REG0 | 1, 2 | 0.31 to 0.63 uA | 0.040 |
| REG1 | 3 to 5 | 0.94 to 1.56 uA | 0.105 |
| REG2 | 6 to 12 | 1.88 to 3.75 uA | 0.21 |
| REG3 | 13 to 28 | 4.06 to 8.75 uA | 0.45 |
| REG4 | 29 to 63 | 9.06 to 19.7 uA | 0.92 |

| Port | Direction | Domain | Description |
|---|---|---|---|
| IN | in | 1.8 V | I_DAC = code x 0.9375 uA sourced in; in replication IN is the storage gate (0.75 to 1.05 V over corners); in hold parked on a diode at about 0.5 V |
| INS | in | 1.8 V | the diode switches' side of the replication loop (IN to G through INS); tied to IN outside the loop bench |
| OUT | out | 5 V | sinks Icp = 2/3 I_DAC (two arrays on) through a 5 V NMOS cascode; 1.5 to 5.5 V |
| REP | in | 1.8 V logic | high: replicate (every array diode-connected at IN) |
| A_ON, B_ON, C_ON | in | 1.8 V logic | array MA, MB or MC drives OUT |
| LEAK_A, LEAK_B | in | 1.8 V logic | the splitter's leak drains GA or GB (else it is parked on a replica) |
| ZERO | in | 1.8 V logic | code 0: every storage gate held at VSS (through IN, pulled to VSS) |
| REG0..REG4 | in | 1.8 V logic | one-hot array region |
| DECAY0..DECAY3 | in | 1.8 V logic | leak setting, LSB first (0 = no leak) |
| IS | in | 1.8 V | 1 uA sourced in for the splitter (the pin at about 0.7 V) |
| IBC | in | 1.8 V | 2 uA sourced in for the bias replicas (the pin at about 0.9 V) |
| VDD, VSS | supply | | |

Budget lines:
- Icp = code x 0.625 uA (30 uA at code 48).
- Copier overdrive 0.30 to 0.46 V over each of five regions.
- Replication switches: overdrive at least 0.15 V at both extremes, injection at most 1.5 mV
  on 2 pF.
- DAC node at most VDD - 0.5 V at ss_cold, and at least D + vdsat + 50 mV at ff_hot.
- X node in hold at least Vds(memory) + vdsat + 50 mV at ss_cold, at most 1.8 V at ff_hot.
- The 5 V cascode gate comes from a VSS-referred replica, never from VDDH.
- Storage droop of MC at most 0.1 % in 250 us at ff_hot.
- Replication settled to 0.1 LSB; loop phase margin at least 60 deg.

### hbridge
A cascoded 5 V H-bridge. A PMOS mirror on VDDH copies the copier's current Icp (sunk from
IN) into one or ten equal output segments (1:2.5 or 1:25). Each segment is 2.5 times the
mirror input (five 40/2 units against the input's two), and its drain node has three PMOS
cascodes: to E2 (cathodic), to E1 (anodic) and to a dump at VSS. The cascode whose gate line
sits at VC carries the segment's current, and a cascode whose line is at VDDH is off, so the
off cascodes are the steering switches. Input and output cascodes share VC and one current
density, so the mirror's input and output devices see the same Vds at every code and the
ratio holds over the codes without an amplifier. Two 5 V NMOS switches tie an electrode to
VSS. Every control is 1.8 V logic, shifted to VDDH inside by cross-coupled level shifters with
no static current.

VC (= IBH) is the bias block's 15 uA in a PMOS diode, VDDH - 1.65 V, so the mirror keeps about
0.37 V of Vsd at code 48 and the cascodes about 0.33 V at VDDH - 0.7 V. The reservoir on VC is
four units of four 30 x 30 um MIM plates (about 7.4 pF a unit, 29.6 pF in all). The mirror
units are W/L 20, with a vdsat of about 0.15 V at 19.7 uA a unit (code 63). The segment gate
line GA (segment 0) follows IN unless MOFF is high or the block is idle (PRE and every SRC
line low, which only IDLE gives), and GR (segments 1..9) follows it under the same condition
and only when RANGE is high. A line switch puts its line at VC (or at the mirror gate IN) when
its input is high, and at VDDH when it is low. While PRE is high (PREPARE, REPLICATE and
INTER) a PMOS follower pulls IN down to where the mirror input carries about 0.4 uA, just
under code 1's current, so that both phases of a small code start at once. In IDLE the
precharge is off and the segments' gates are parked, so no current is copied into the dump
and IDLE after a pulse draws what IDLE after reset does. MOFF and RANGE, which differ between
those two states, then reach only gates whose off devices leak alike in both.

While VDD is absent the level shifters have no input, so the 5 V side is parked by a
detector of its own on VDDH. Its output OFF is at VDDH until VDD passes about 1.2 V (1.13 to
1.20 V over the corners) and returns once VDD falls below 0.75 to 0.89 V. OFF drives one 5 V
NMOS at each level shifter, on the side that gives IDLE's state: every line switch's output
low (every steering cascode and both segment gate lines at VDDH, so the source and the
mirror are off) and each sink's output high (E1 and E2 tied to VSS). Its complement OFFB
turns off the shifters' input NMOS meanwhile, so a partly risen VDD cannot fight the forced
state. The latches then hold without static current, and VDDH draws 0.7 to 12 nA over the
corners. Once VDD is up the detector draws about 0.2 uA from VDDH, and the channel bench's
overhead power at tt went from 0.27082 to 0.27171 mW with it.

| Port | Direction | Domain | Description |
|---|---|---|---|
| IN | in | 5 V | mirror input, a cascoded PMOS diode from VDDH; the copier sinks Icp (0.625 to 39.4 uA, 30 uA at code 48); V(IN) = VDDH - 1.0 to 1.2 V |
| IBH | in | 5 V | cascode bias: the bias block sinks 15 uA; V(IBH) = VC, about VDDH - 1.65 V |
| SRC_E1 | in | 1.8 V logic | high: source current steered to E1 (anodic) |
| SRC_E2 | in | 1.8 V logic | high: source current steered to E2 (cathodic) |
| SRC_DUMP | in | 1.8 V logic | high: source current steered to the dump at VSS; the dump also takes it whenever SRC_E1 and SRC_E2 are both low |
| SNK_E1 | in | 1.8 V logic | high: E1 tied to VSS (5 V NMOS switch, gate at VDDH) |
| SNK_E2 | in | 1.8 V logic | high: E2 tied to VSS |
| RANGE | in | 1.8 V logic | 0: one segment (1:2.5, 100 uA range); 1: ten segments (1:25, 1 mA range) |
| MOFF | in | 1.8 V logic | high: every segment's gate at VDDH (code 0, nothing reaches the load) |
| PRE | in | 1.8 V logic | high: the mirror's gate is precharged; low with every SRC line low: every segment's gate at VDDH (IDLE) |
| E1, E2 | out | 5 V | electrode pins, 0 to VDDH |
| VDD, VDDH, VSS | supply | | |

Budget lines:
- Icp = code x 0.625 uA, 30 uA at code 48; mirror 1:25 on the 1 mA range, 1:2.5 on 100 uA.
- Headroom at 0.7 V on a 4.5 V rail: sink switch at most 60 mV, mirror vdsat and cascode
  vdsat at most 0.2 V each, the same at code 63's 984 uA; 1 % droop from 2 V to 0.7 V.
- Phase start: output within 1 % of its held value 0.3 us after the steering edge, with a
  VDDH-referred cascode bias on at least 25 pF of MIM and a 10 to 20 uA branch.
- Make before break: the block switches cleanly only in the order the sequencer gives.
- Overhead power: mirror input 150 uW at code 48; 5 V biases at most 75 uW (the IBH branch is
  the only 5 V bias); level shifters static, about 0; the VDD-absent detector 0.9 uW at tt.
- Output compression at most 0.05 LSB over codes 1..63 at VDDH - 2 V.
- Code-0 output at most 10 nA at 70 C (MOFF).

## Test benches
These are the benches that the rows and the figures above come from. Every bench feeds its
signals through a real source impedance with real edges and loads each block with its next
stage.

### Sign-off benches

#### Common to the benches of the whole top cell
benches/top_common.inc holds the supplies, IREF, reset, the top cell and a load on BUSY. Each
deck adds the sequencer's model, the clock (benches/clock.inc, 1 MHz with 5 ns edges behind
1 kOhm), TRIG, the CODE, RANGE, DECAY and PW sources, the electrodes' load and its own control
section. Inputs enter through 1 kOhm each, and IREF is 10 uA in parallel with 10 MOhm. The
bench load is the specification's 3.7 kOhm + 240 nF between E1 and E2, and its current is
read in VLOAD.

#### channel
Rows: function_tt and function (channel.amp_err_pct), residual (channel.residual_mv),
overhead_power (channel.overhead_mw) and the project's row electrode_min (channel.emin_v).
CODE 48, RANGE 1 (1 mA), DECAY from the parameter decay (default 10, the trim at tt;
`--at decay=0` runs the constant current), PW 100 us, TRIG at 5 us. The run also writes
pulse.txt (V(E1), V(E2), I(load)) for the pulse plot (benches/pulse.tcl). The run and its
figures are in benches/channel.ngs, shared with channel_change.

| Figure | Definition |
|---|---|
| amp_err_pct | 100 x (mean load current over the first 5 us of the cathodic phase / (48 x 15.625 uA) - 1); the phase starts when E2's sink opens (the sequencer's snk_e2 at the H-bridge pin falls through VDD/2) |
| residual_mv | V(E1) - V(E2) with no current flowing (E2 tied to VSS, E1 open), read 0.5 us before BUSY falls at the end of balance |
| residual_pre_mv | the same, 3 us after the anodic phase's source turns off, before balance |
| overhead_mw | mean over the 100 us cathodic phase of VDD x I(VDD) + VDDH x I(VDDH) - VDDH x I(load) |
| emin_v | least of V(E1) and V(E2) from TRIG to the end of balance |

#### powerup
Rows (the project's own): powerup_vddh_current (powerup.ihabs_ua), powerup_vddh_current_ramp
(powerup.ihvdd_ua), powerup_charge_vddh_first and powerup_charge_vdd_first
(powerup.charge_nc), powerup_first_pulse_vddh_first and powerup_first_pulse_vdd_first
(powerup.amp_err_pct). The whole channel starts from zero (`uic`, every supply at 0). The
first supply ramps from 2 us to its level in 20 us, and the second 20 us after the first is
up, so both are up at 62 us. The parameter vddh_first picks the order (1: VDDH first, the
default), wake the delay from both supplies up to the reset release (default 0), and tramp
the ramps' length. IREF and the high input levels rise with VDD's ramp, because a reference
and a driver on the same supply would. The clock runs from the start of VDD's ramp, because
the sequencer's model applies its asynchronous reset only at an edge (doc/failures.md, 65).
TRIG rises 3 us after the release, with CODE 48, RANGE 1, DECAY 10 and PW 10 us, and the run
ends 32 us after TRIG, 7.5 us into the cathodic phase. The run and its figures are in
benches/powerup.ngs.

| Figure | Definition |
|---|---|
| ihabs_ua | mean VDDH current from 5 us after VDDH is up to the start of VDD's ramp (27 to 42 us), VDDH first only |
| ihabs_peak_ua | the largest VDDH current over the same window |
| ihramp_peak_ua | the largest VDDH current from the start of VDDH's ramp to the start of VDD's, mostly the charging of the capacitance on VDDH, so it scales with the ramp's slope |
| ihvdd_ua | mean VDDH current over VDD's ramp (42 to 62 us), VDDH first only; the bias block's 15 uA branch starts in it |
| charge_nc | \|integral of the load current\| from 0 to the reset release |
| charge_mv | the same charge as a voltage on the load's 240 nF |
| amp_err_pct | as in channel, for the first pulse after power-up |
| start_us | from TRIG's rise to the start of the cathodic phase |

#### channel_change
Rows (the project's own): inputs_registered (channel_change.amp_err_pct) and
inputs_registered_residual (channel_change.residual_mv). The same pulse as channel (CODE 48,
RANGE 1, DECAY 7, PW 100 us, TRIG at 5 us, accepted at 7.5 us), but at 15 us, in REPLICATE,
the pins change to CODE 24, RANGE 0, DECAY 15 and PW 20 and stay there. The sequencer
registered its inputs on the accepted TRIG, so the figures must be those of channel. The
figures are defined as in channel.

#### channel_code1
Rows (the project's own): code1_start (channel_code1.amp_err_pct), the mean load current over
the first 5 us of the cathodic phase of a code-1 pulse (PW 10 us) that follows a code-0 pulse
(PW 1 us), against 15.625 uA, on the 1 mA range with DECAY 0, and code1_start_anodic
(channel_code1.anodic_1us_pct), the mean over the first 1 us of the same pulse's anodic phase
against 15.625 uA. TRIG rises every 4 us from 5 us. Each phase starts where its sink switch's
control falls through VDD/2. The bench also prints cathodic_1us_pct, the cathodic phase's
first 1 us, for comparison.

#### compliance
Row: headroom (compliance.droop_pct), with the rail at 4.5 V. The sequencer replicates CODE 48
from the DAC (1 mA range, DECAY 0, PW 90 us). E2 reads into a bench source that holds 0 V while
E2's sink is closed and rises to VDDH - 2 V once the cathodic phase has started. The run fails
unless E2's sink opens between 29.3 and 29.7 us. The source steps (1 us edges) to VDDH - 0.7 V
at 60 us and back at 90 us, and E1 reads into 0 V.

    droop_pct = 100 x (I2 - I07) / I2

I07 is the mean current over 70 to 88 us (at 0.7 V), and I2 the mean of the means over 40 to
58 us and 98 to 117 us (at 2 V on both sides, so that the copier's slow hold droop cancels).

#### idle
Row: leakage (idle.iout_na), the output current at code 0 right after a code-63 pulse (PW 20
us), at 70 C. The code-0 pulse (PW 100 us) is accepted at the first TRIG rise after BUSY
falls, while the output mirror's gate and the copier's storage gates still carry the first
pulse's charge. The figure is the largest magnitude of the mean load current over the first
5 us or over the whole of either phase.

#### idle_power
Row (the project's own): idle_power_rise (idle_power.idle_rise_uw). One run reads the mean of
VDD x I(VDD) + VDDH x I(VDDH) in IDLE after reset (10 to 30 us) and in IDLE after a pulse of
CODE 48, RANGE 1, DECAY 10 and PW 100 us (TRIG at 32 us), from 20 to 40 us after BUSY falls at
the end of balance. Both windows hold 20 whole clock periods. The figure is the second minus
the first. The bench also prints both, and each supply's share.

#### linearity
Rows: inl_100u, dnl_100u, inl_1m, dnl_1m, their stretch rows and code1_from_zero
(linearity.inl_lsb, dnl_lsb, dnl1_lsb). The top cell runs with the bench driver
(benches/drivers/lin_driver.sv) in the sequencer's place, which steps through codes 0 to 63
with decay off. E2 reads into the rail minus 2 V, E1 into 0 V. BUSY
marks each read window, and benches/measure.tcl averages I(VREAD) over the last microsecond of
each window.

| Figure | Definition |
|---|---|
| inl_lsb | largest magnitude of the end-point INL over the 64 codes |
| dnl_lsb | largest magnitude of the DNL over codes 1..63 |
| dnl1_lsb | the step from code 0 to code 1, with its sign, which replicates from storage gates at VSS |
| lsb_ua | the end-point LSB |
| i63_ua | the current at code 63 |

#### offset
Row: comparator_offset (offset.offset_mv), mean +-3 sigma over 30 mismatch samples. The
comparator, biased by the bias block from IREF, reads E1 against E2 as in balance. E2 is held
at VSS through 1 kOhm, and E1 is a slow triangle from -30 mV to +30 mV and back (3 mV/us)
behind 1 kOhm. EN rises at 1 us and the triangle starts at 5 us. benches/measure.tcl takes
the input at the rising trip (OUT high) and at the falling trip, and prints their mean as
offset_mv and their difference as hyst_mv.

#### flatness
Rows: flatness (flatness.dev_pct) and its stretch row. benches/flatness.tcl is a command
bench. Each run is the whole top cell with its sequencer: one 200 us cathodic phase at CODE 48
on the 1 mA range into the bench load, TRIG at 3 us, DECAY = d, ending 1.5 us after the
reading at 200 us, with bypass off.

    Ve(t) = V(E2) - V(E1), the phase starting when E2's sink opens
    dev(d) = the largest (Ve(t) - Ve(10 us)) / Ve(10 us) over 10 to 200 us, with its sign

The search brackets the sign change of Ve(200 us) - Ve(10 us) (rising: too little leak) from
DECAY 10. It probes where the known slopes extrapolate to zero (bisection when that could
overrun the budget), then keeps the better of the two codes around the sign change: at most
6 runs, and 2 when the sign change lies next to DECAY 10 and the slope is near linear in
DECAY. It prints dev_pct (the chosen code's |dev|), decay_code and runs.

#### loop
Row: replication_pm (loop.pm_deg). Tian's loop-gain probe between IN and INS in an AC run,
with the channel's blocks as in the top cell and the controls of REPLICATE. The bench runs the
lowest and highest code of each region and prints the least phase margin (pm_deg), the least
gain margin and the highest unity-gain frequency, with each code's figures beside them.

#### model and model_leak
Rows: model_charge (model.charge_err_pct), and the project's rows model_change
(model.dv_err_pct), splitter_leak (model_leak.leak_na) and splitter_leak_off
(model_leak.leak0_na). benches/model.tcl is a command bench. At each corner it runs the
blocks for the model's parameters (the splitter's leak at every DECAY code, against the
park's current with the park open; the copier's decay at code 48, DECAY 10, in both phases;
the copier's decay at code 24; the H-bridge's compliance), fits them, then runs the model
and the transistor channel: one 200 us cathodic phase at code 48 on the 1 mA range, DECAY 10,
into the bench load, and one at code 24 into 2.2 kOhm + 470 nF.

| Figure | Definition |
|---|---|
| charge_err_pct | 100 x (Q model - Q transistors) / Q transistors, each the load current integrated from 0.5 us before the phase starts to the end of the run |
| dv_err_pct | 100 x (dV model - dV transistors) / Ve(10 us) of the transistors, dV the electrode voltage's change from 10 us to 199.95 us into the phase, code 24 |
| leak_na, leak0_na | the splitter's leak at DECAY 10 and at DECAY 0, each against the baseline with the park open (model_leak, the splitter run alone) |
| i0_ua, tau_us, tau_anodic_us, tau_region3_us, cstore_pf, vov_mv, vov_anodic_mv, vov_region3_mv, ratio, vsat_mv | the fitted parameters |

#### logic
Rows: sequencer_bench (logic.failures) and sequencer_reset (logic.reset_unknowns).
benches/logic.tcl compiles two testbenches in Icarus 13 from the same rtl/ files as the
d_cosim build. benches/logic/sequencer_tb.sv drives the d_cosim wrapper around a real-valued
channel model (benches/logic/channel_model.sv: the held current's decay in each phase, the
bench load and a comparator with an offset and a valid delay), compares all 32 outputs with
the expected timeline every cycle, and runs its own cycle model of balance (rest cycles,
reads, the open-loop count, the budget and the give-up). benches/logic/reset_tb.sv drives
the inputs to X, 0, 1, Z and mixed levels around reset, and counts every output bit that is
X or Z after RST_N falls, at four clock edges in reset and at 24 edges after each release.
Three planted faults (a one-flop comparator synchroniser, a settling count of 3, a give-up
after 200 reads) give 42, 7817 and 264 failed checks.

#### flow
Rows: flow_violations, flow_setup_slack, flow_hold_slack and the project's row
sequencer_upsets (flow.upset_failures). flow/flow.tcl runs the stock OpenROAD-flow-scripts
flow for sky130hd on rtl/sequencer.sv (CORNERS = slow fast with ss_n40C_1v60 and
ff_n40C_1v95, a 1 us clock with a 5 % derate), checks that the synthesised and the routed
netlists hold exactly four state flops, times the final database with OpenSTA at each
library alone, and simulates the routed netlist in Icarus with the kit's functional cell
models (benches/logic/upset_tb.sv): 56 upsets of the state register, each held for one
cycle. Violations are the detailed router's DRC records plus the antenna check of the final
database.

#### channel_split
Rows: residual_split_cathodic (DECAY 15, DECAYA 0) and residual_split_anodic (DECAY 0,
DECAYA 15), both channel_split.residual_mv. benches/channel_split.sp is the channel bench with
DECAYA on its own pins, PW 200 us, code 48 on the 1 mA range. It prints the residual 0.5 us
before BUSY falls, the residual 0.5 us after the anodic source turns off (before the count's
pulse) and the balance's length.

#### leak_step
Row: leak_step (leak_step.step_left_pct). benches/leak_step.sp holds the bias block and the
copier with both leak switches open, so the splitter's leak flows into the park as in INTER,
and holds the copier's IBC pin with a source near its own voltage. DECAY steps from 0 to 15
and from 15 to 0 with 2 ns edges, and the figure is the larger part of the step still missing
19 us later (the rest of INTER, WARM_A and MBB_A), against the operating points at both codes.

#### copier (signoff/copier.toml)
Row: copier_function (copier.amp_err_pct), the drawn copier's held output current against two
thirds of the current replicated from a bench DAC stand-in (a bench current in a PMOS mirror
of kit devices), code 48 (45 uA), region 4. The load is the H-bridge's input, a cascoded 5 V
PMOS diode with its wells on the measured side.

### Development benches (benches/blocks/, no sign-off rows)

#### dac_unit
The bias block and the DAC. IREF is a 10 uA source in parallel with 10 MOhm, read through
VMREF. The logic inputs are PWL sources with 10 ns edges behind 1 kOhm: EN is low until 5 us,
and D is 63 from 0, then 1 at 15 us, 31 at 19 us, 32 at 23 us, 63 at 27 us and 0 at 39 us.
OUT is held at 0.9 V (the copier's input), and at 0.5 V and VDD - 0.5 V at code 63 for the
compliance. Each bias output feeds a kit-device load like its block's input: the comparator's
IB a PMOS diode from VDD (5 uA), cut at 36 us by a PMOS switch; the splitter's IS an NMOS
diode to VSS (1 uA); the copier's IBC a stack of two NMOS diodes (2 uA); the H-bridge's IBH a
5 V PMOS diode from VDDH (15 uA).

| Figure | Definition |
|---|---|
| i_code1, i_code31, i_code32, i_code63 | current into the source holding OUT at 0.9 V, averaged over the last 1 us of each 4 us code step (uA) |
| lsb_ua, dnl_31_32 | i_code63 / 63, and (i_code32 - i_code31) / lsb - 1 (LSB) |
| settle_lsb | abs(I(OUT) 3 us after EN rises - I(OUT) 10 us after) / lsb, at code 63, G from VSS |
| settle_1us_lsb | the same, 1 us after EN rises |
| comp_lo_lsb, comp_hi_lsb | I(code 63, OUT at 0.5 V or VDD - 0.5 V) - I(code 63, 0.9 V), in LSB |
| i_code0_na, idd_off_na | OUT current at code 0, enabled; the DAC's VDD current with EN low |
| ib_dac, ib_cmp, is_spl, ib_cp, ib_hb | the bias outputs into their loads (uA) |
| iref_ua, v_iref | current into the IREF pin (the bench source less its 10 MOhm), and its voltage |
| ib_dac_cmpoff | IB_DAC with the comparator's branch cut (36 to 40 us), uA |

#### comparator_unit
The comparator's IB is the bias block's 5 uA sink, here a kit NMOS mirror fed by a bench
source with 10 MOhm in parallel. E2 sits at VSS through 1 kOhm, and E1 is a triangle or a step
behind 1 kOhm. EN rises at 1 us with a 10 ns edge behind 1 kOhm. The load is the next stage's
input, a kit inverter on its own supply.

| Figure | Definition |
|---|---|
| trip_up_mv, trip_dn_mv | V(E1) - V(E2) where OUT crosses VDD/2 on a 1 mV/us triangle from -30 mV to +30 mV and back (E2 at VSS) |
| offset_mv, hyst_mv | their mean and their difference |
| delay_2mv_ns | from a step of E1 to 2 mV beyond the measured trip point (from 10 mV below it) to OUT crossing VDD/2 |
| idd_on_ua | VDD current while enabled |
| idd_off_na | VDD current while EN is low (from the transient, before EN rises) |

#### copier_unit
The copier's first-cut figures. The input is a PMOS mirror of kit devices fed by a bench
current source of code x 0.9375 uA in parallel with 10 MOhm. It stands for the DAC, which is
on until 0.5 us after replication. Controls are PWL sources with 10 ns edges behind 1 kOhm.
OUT is a cascoded PMOS diode of 5 V kit devices at VDDH, standing for the H-bridge's input.
Sequence: ZERO 0 to 0.8 us (storage gates to VSS), REP 1 to 17 us, a gap, then A_ON and C_ON
(and LEAK_A) from 18 us. The largest time step is 0.1 us.

| Figure | Definition |
|---|---|
| vt_mem | extrapolated threshold of a REG4 memory device at this corner (square-root fit, V) |
| vov_cN | V(GA) at the end of replication minus vt_mem, code N at each region's ends (V) |
| vin_rep_cN, vd_rep_cN | V(IN) and the memory drain at the end of replication (V) |
| icp10_cN, icp200_cN | Icp 10 us and 200 us after the phase starts, DECAY 0 (uA) |
| err10_lsb_cN, err200_lsb_cN | their error against N x 0.625 uA, in LSB of 0.625 uA |
| vy_hold_cN | the array drain Y (X node) in hold (V) |
| copy_err10_lsb_cN | Icp(10 us) - 2/3 of the input current measured in replication, in LSB: the copier's own error, without the bench mirror's |
| droop_mc_pct, dvgc_250us_uv | MC's current change over 250 us of hold (19.5 to 269.5 us), 2 dV(GC)/Vov, at code 48, and the gate's change |
| taup_dN_us | tau' = Vov(0) / (dV(GA)/dt) over 10 to 200 us at code 48, DECAY N |
| decay_best | the DECAY setting whose tau' is nearest 888 us (tau' scales as 1/DECAY) |

#### hbridge_unit
The copier's output is a bench current source (1 GOhm in parallel) into IN with 20 ns edges,
and the bias block's 15 uA sink into IBH has 10 MOhm in parallel. Controls are PWL sources
with 10 ns edges behind 1 kOhm. The load is 3.7 kOhm + 240 nF between E1 and E2, and in the DC
cases E2 reads into a source at VDDH - 2 V instead (E1 sunk, the source steered to E2).

| Figure | Definition |
|---|---|
| iout_c48_1m_ua, iout_c1_1m_ua, iout_c48_100u_ua, iout_c1_100u_ua | current out of E2 into a source at VDDH - 2 V |
| err_*_pct | against code x 15.625 uA (1 mA range) or x 1.5625 uA (100 uA range) |
| ratio_* | iout / the current actually taken from IN |
| droop_c48_pct, droop_c63_pct | (I at VDDH - 2 V - I at VDDH - 0.7 V) / I at VDDH - 2 V, rail 4.5 V |
| settle_edge_c48_pct, settle_edge_c1_pct, settle_edge_c1r0_pct | load current 0.3 us after a dump-to-E2 steering edge (E2's sink already open), against its value 5.9 us after the edge |
| settle_swap_c48_pct | the same 0.3 us after the sink swap of a make-before-break start |
| vsink_984ua_mv | E1's sink switch drop in the cathodic phase, scaled to 984 uA |
| vmin_e1_mv, vmin_e2_mv | least node voltage through a make-before-break biphasic pulse |
| ileak_moff_05v_na, ileak_moff_2v_na | current out of E2 at code 0 with MOFF high, at 70 C, E2 at 0.5 V and 2 V |
| iibh_ua, idd_h_static_ua | VDDH current in the IBH branch, and VDDH current besides IN and IBH |

#### hbridge_absent
The H-bridge alone with its controls at IDLE's levels, the high ones taken from VDD itself
behind 1 kOhm. VDDH ramps from 1 to 21 us with VDD at 0, VDD ramps up from 40 to 60 us and
down from 100 to 140 us, and the bias block's 15 uA into IBH follows VDD. The load is 3.7 kOhm
+ 240 nF between E1 and E2.

| Figure | Definition |
|---|---|
| ioff_na | VDDH current besides IBH from 25 to 40 us (VDDH up, VDD at 0) |
| ion_ua | the same from 80 to 100 us (both up, IDLE) |
| release_v, assert_v | VDD where OFF falls through 2 V on VDD's rise, and rises through 2 V on its fall |
| park_ga, park_gr, park_ce1a, park_ce2r, park_gk1, park_gk2 | the segment gate lines, two steering lines and the sinks' gates at 148 us, after VDD has gone |

#### splitter_unit
IS is a bench current source of 1 uA in parallel with 10 MOhm, LEAK is held by a voltage source
(its current is the leak), and the DECAY pins come from DC sources behind 1 kOhm, altered for
each operating point.

| Figure | Definition |
|---|---|
| leak_na_dN | current sunk from LEAK at 0.9 V, DECAY N (nA) |
| leak_d0_pa | the same with DECAY 0 (pA): the off switches' own leakage |
| step_na | (leak_d15 - leak_d0) / 15, the mean DECAY step (nA) |
| dnl_max_lsb | largest abs(step - mean step) over the 15 steps, in mean steps |
| vsens_pct | (leak at LEAK 1.3 V - leak at 0.5 V) / leak at 0.9 V, DECAY 8 (%) |
| vis | the IS pin (ladder gate) voltage (V) |
