// Kulora channel in the cathodic phase: the copier's decaying current through the output mirror.
`include "constants.vams"
`include "disciplines.vams"

module kulora_channel(vddh, out, phase, vss);
    inout vddh, out;
    input phase, vss;
    electrical vddh, out, phase, vss;

    // COPIER
    parameter real i0 = 30e-6 from (0:inf);           // held current at the phase start (A)
    parameter real cstore = 2.25e-12 from (0:inf);    // storage gate of MA (F)
    parameter real vov = 0.4 from (0:inf);            // MA's overdrive at the phase start (V)
    parameter real ileak = 0.122e-9 from [0:inf);     // splitter leak per DECAY step (A)
    parameter integer decay = 10 from [0:15];

    // OUTPUT STAGE
    parameter real ratio = 25 from (0:inf);           // output mirror, 1 mA range
    parameter real vsat = 0.1 from (0:inf);           // compliance: headroom scale (V)
    parameter real lambda = 0 from [0:inf);           // output conductance per amp (1/V)
    parameter real vref = 2 from (0:inf);             // headroom at which ratio was taken (V)
    parameter real vlogic = 1.8 from (0:inf);         // phase control's high level (V)

    real on, age, fall, x, icp, headroom, iout;

    analog begin
        on = min(max(V(phase, vss) / vlogic, 0.0), 1.0);

        // Time into the phase: the control's own time integral, so the deck sets the start.
        age = idt(on, 0.0);

        // MA's gate falls at ileak/cstore; its overdrive crosses zero after tau' = C Vov / I_leak.
        fall = decay * ileak / (cstore * vov);
        x = max(1.0 - age * fall, 0.0);
        icp = i0 / 2.0 * (1.0 + x * x);

        headroom = V(vddh, out);
        iout = on * ratio * icp * (1.0 + lambda * (headroom - vref)) * tanh(headroom / vsat);
        I(vddh, out) <+ iout;
    end
endmodule
