Design review: cases from a second reading of the plan
=======================================================

Cases found by reading the plan and the specification, each checked here by the shortest
simulation or reading that shows it, and kept where it held for the plan.

1. Replication at code 1 could not charge the storage gates in 4 us
--------------------------------------------------------------------

Held for the plan. After reset or a code-0 pulse the storage gates sit at VSS; code 1 gives
0.94 uA to the three arrays, 0.31 uA each into about 2.3 pF (1.4 pF MIM and the memory gate),
which needs several microseconds to reach the memory's threshold plus overdrive. A 4 us
replication left the cathodic phase nearly empty while the interphase replication
(continuing from there) filled the anodic one.

Fix: REPLICATE lasts 16 us (rtl/sequencer.sv), and the interphase replicates in its last
16 us. The copier's development bench (benches/blocks/copier_unit.sp) lands code 1 from VSS
within -0.03 LSB after 16 us at tt. The linearity bench runs code 1 directly after code 0
with the sequencer's 16 us (benches/drivers/lin_driver.sv), and the project's row
code1_from_zero holds that step: on the 100 uA range it reads -0.08..+0.27 LSB over the
corners and 10 mismatch samples (schematic, signoff run). On the 1 mA range the same step
reads -0.46 LSB at tt and -0.88 LSB at ss_cold, for another cause: the ten-segment output
mirror's gate, held at VDDH during code 0, comes down too slowly on code 1's current. That
miss stands in signoff/pending.

2. Code 0 soon after a pulse could exceed 50 nA through the output mirror's gate
--------------------------------------------------------------------------------

Held for the plan. Grounding the copier's gates stops the mirror's input current, but the
PMOS mirror's gate (a few pF) then discharges only through its own diode, so tens of
microseconds after a large pulse it still carries nanoamps, which the 1:25 mirror multiplies.

Fix: while the registered code is 0, the sequencer's ZERO output holds the copier's storage
gates at VSS and, on the H-bridge's MOFF pin, switches every output segment's gate to VDDH,
from the accepted TRIG on (cells/hbridge.spice). The idle bench (benches/idle.sp) runs its
code-0 pulse as soon as BUSY falls after a code-63 pulse, at 70 C, and reads the mean load
current over the first 5 us and the whole of each phase: the leakage row holds the case,
16.5 to 17.3 nA over the three corners (limit 50 nA) (schematic, signoff run).
