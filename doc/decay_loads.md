# DECAY over electrode loads (model)

The Verilog-A model (model/kulora.va) ran one cathodic phase at code 48 on the 1 mA range
into each load below, at every DECAY code from 0 to 15, on a 5 V rail. Its parameters are
those that the model bench fitted at tt (`signoff sim signoff/kulora.toml model --corner tt
--out build/model_tt`, which writes build/model_tt/spec/model/tt/params.txt), and the record is
`make decay-loads`. Every figure on this page is the model's, not the transistors'.

Each cell gives the code whose electrode voltage stays flattest from 10 to 200 us into the
phase, and the largest deviation from the value at 10 us, as the flatness row measures it.
The model's phase lasts 200.5 us here, so that the reading at 200 us is not on its falling
edge. The access resistance and the double layer are a plain series R and C in the deck.

| Access resistance | 120 nF | 180 nF | 240 nF | 330 nF | 470 nF | 680 nF | 1000 nF | 1500 nF |
|---|---|---|---|---|---|---|---|---|
| 1.8 kOhm | 15 (46.55 %) | 15 (22.88 %) | 15 (10.78 %) | 15 (0.73 %) | 11 (0.44 %) | 7 (0.48 %) | 5 (0.10 %) | 3 (0.48 %) |
| 2.7 kOhm | 15 (22.87 %) | 15 (6.70 %) | 14 (0.27 %) | 10 (0.48 %) | 7 (0.05 %) | 5 (0.30 %) | 3 (0.48 %) | 2 (0.37 %) |
| 3.7 kOhm | 15 (9.78 %) | 14 (0.48 %) | 10 (0.54 %) | 7 (0.51 %) | 5 (0.25 %) | 4 (0.86 %) | 2 (0.81 %) | 2 (0.86 %) |
| 4.7 kOhm | 15 (2.16 %) | 11 (0.44 %) | 8 (0.28 %) | 6 (0.49 %) | 4 (0.15 %) | 3 (0.57 %) | 2 (0.26 %) | 1 (0.48 %) |

At the bench load (3.7 kOhm, 240 nF) the model picks DECAY 10, with 0.54 %.
No code holds the voltage within 5 % for 1.8 kOhm with 120 nF, 1.8 kOhm with 180 nF, 1.8 kOhm with 240 nF, 2.7 kOhm with 120 nF, 2.7 kOhm with 180 nF, 3.7 kOhm with 120 nF: these loads'
time constants are shorter than the fastest decay that DECAY 15 gives.

doc/decay_curves.png shows the electrode voltage over the phase at the bench load for
DECAY 0, 4, 8, 10, 12 and 15. doc/decay_loads.png maps the best code over the grid, with
the loads that no code holds within 5 % in grey and the bench load ringed.

## Parameters

| Parameter | Value |
|---|---|
| held current I0 | 29.820 uA |
| storage capacitance | 2.489 pF |
| overdrive at the phase start | 406.7 mV |
| leak at DECAY 1 | 0.1176 nA |
| leak at DECAY 10 | 1.1179 nA |
| leak at DECAY 15 | 1.6971 nA |
| mirror ratio at 2 V of headroom | 25.013 |
| compliance scale vsat | 130.7 mV |
| output slope lambda | 0.0641 %/V |
