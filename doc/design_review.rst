Design review
=============

The plan was read by reviewers who had no part in it (findings R1 to R11), and the first
channel as built was read again in its netlists and in whole-channel runs (findings F1 to
F10). P1 and P2 are cases found while building the first channel. Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that covers it.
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
     - replication_pm at every corner (benches/loop.sp); linearity rows at ss_cold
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
     - inputs_registered and inputs_registered_residual (benches/channel_change.sp)
   * - R7
     - a comparator that never flips gives 64 pulses, about 100 mV
     - medium
     - at most 16 pulses; comparator on through BALANCE; two agreeing reads through a two-flop synchroniser
     - residual at every corner; the stuck-comparator case of the logic bench is pending
   * - R8
     - an electrode driven below VSS at a handover (-0.3 V to -1 V)
     - high
     - make before break at every handover; the comparator's inner inputs at VSS while open
     - electrode_min (channel.emin_v >= -0.3 V) at every corner
   * - R9
     - a stopped clock or an upset state leaves DC into the electrode
     - medium
     - illegal states decode to IDLE; a clock-independent time-out is beyond the specification
     - the illegal-state case of the logic bench is pending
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
