// Kulora channel: the copier's decaying current through the output mirror, in both phases.
`include "constants.vams"
`include "disciplines.vams"

module kulora_channel(vddh, e1, e2, cath, anod, vss);
    inout vddh, e1, e2;
    input cath, anod, vss;
    electrical vddh, e1, e2, cath, anod, vss;

    // COPIER
    parameter real i0 = 30e-6 from (0:inf);           // held current at the phase start (A)
    parameter real cstore = 2.25e-12 from (0:inf);    // storage gate of MA and of MB (F)
    parameter real vov = 0.4 from (0:inf);            // MA's overdrive at the cathodic start (V)
    parameter real vova = 0.4 from (0:inf);           // MB's overdrive at the anodic start (V)
    parameter real ileak = 0.122e-9 from [0:inf);     // splitter leak per DECAY step (A)
    parameter integer decay = 10 from [0:15];         // cathodic code
    parameter integer decaya = 10 from [0:15];        // anodic code

    // OUTPUT STAGE
    parameter real ratio = 25 from (0:inf);           // output mirror, 1 mA range
    parameter real vsat = 0.1 from (0:inf);           // compliance: headroom scale (V)
    parameter real lambda = 0 from [0:inf);           // output conductance per amp (1/V)
    parameter real vref = 2 from (0:inf);             // headroom at which ratio was taken (V)
    parameter real vlogic = 1.8 from (0:inf);         // phase controls' high level (V)

    real on_c, on_a, age_c, age_a, x_c, x_a, icp_c, icp_a, head_c, head_a;

    analog begin
        on_c = min(max(V(cath, vss) / vlogic, 0.0), 1.0);
        on_a = min(max(V(anod, vss) / vlogic, 0.0), 1.0);

        // Time into each phase: its control's own time integral, so the deck sets the start.
        age_c = idt(on_c, 0.0);
        age_a = idt(on_a, 0.0);

        // The drained gate falls at ileak/cstore; its overdrive crosses zero after
        // tau' = C Vov / I_leak, with each phase's own code and overdrive.
        x_c = max(1.0 - age_c * decay * ileak / (cstore * vov), 0.0);
        x_a = max(1.0 - age_a * decaya * ileak / (cstore * vova), 0.0);
        icp_c = i0 / 2.0 * (1.0 + x_c * x_c);
        icp_a = i0 / 2.0 * (1.0 + x_a * x_a);

        // cathodic current sourced into E2, anodic into E1
        head_c = V(vddh, e2);
        head_a = V(vddh, e1);
        I(vddh, e2) <+ on_c * ratio * icp_c * (1.0 + lambda * (head_c - vref)) * tanh(head_c / vsat);
        I(vddh, e1) <+ on_a * ratio * icp_a * (1.0 + lambda * (head_a - vref)) * tanh(head_a / vsat);
    end
endmodule
