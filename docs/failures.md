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
