// Real-valued model of the kulora channel on the bench load, driven by the sequencer's outputs.
`timescale 1ns/1ps
module channel_model #(
    parameter real STEP_NS = 50.0,
    parameter real R_LOAD  = 3.7e3,      // access resistance
    parameter real C_LOAD  = 240e-9,     // double layer
    parameter real TAU_D10 = 888e-6      // tau' at DECAY 10, matched to the load's RC by the trim
) (
    input  logic       dac_en,
    input  logic [5:0] dac_d,
    input  logic       rep,
    input  logic       a_on,
    input  logic       b_on,
    input  logic       c_on,
    input  logic       leak_a,
    input  logic       leak_b,
    input  logic       zero,
    input  logic [3:0] decay_q,
    input  logic       rng_q,
    input  logic       src_e1,
    input  logic       src_e2,
    input  logic       src_dump,
    input  logic       snk_e1,
    input  logic       snk_e2,
    input  logic       cmp_en,
    output logic       cmp
);
    // SETTINGS (the testbench writes these between cases)
    int  cmp_mode   = 0;          // 0 normal, 1 stuck high, 2 stuck low, 3 chattering
    real cmp_offset = 2e-3;       // V, input-referred
    real cmp_valid  = 1000.0;     // ns from enable, and from the end of a pulse, to a valid output
    real mismatch   = 0.02;       // array B's stored current against A's and C's
    bit  paused     = 1'b0;       // no integration, outputs held (cases that need no load)

    // STATE
    real ia = 0.0, ib = 0.0, ic = 0.0;        // stored currents at the output, A
    real ra = 1.0, rb = 1.0;                  // overdrive left on A and B, 1 at replication
    real vcap = 0.0;                          // double layer, V(E1 side) - V(E2 side)
    real iload = 0.0;                         // load current from E1 to E2
    real ve1 = 0.0, ve2 = 0.0;
    real isource = 0.0;
    real t_quiet = 0.0;                       // enable, or the last time the input was driven hard
    logic enabled = 1'b0;
    logic settled = 1'b0;                     // driven hard since enable: it holds that level
    logic cmp_out = 1'b0;

    // FAULT FLAGS AND ACCUMULATORS (read and cleared by the testbench)
    int  no_path   = 0;                       // steps with a held current and no steering path
    int  no_return = 0;                       // steps with a source into an open electrode
    int  bad_rep   = 0;                       // steps replicating with the DAC off
    real ve_min    = 0.0;
    real q_cathodic = 0.0, q_anodic = 0.0;    // C, charge into E2 and into E1

    function automatic real lsb(input logic range_1ma);
        return range_1ma ? 15.625e-6 : 1.5625e-6;
    endfunction

    function automatic real tau_leak(input logic [3:0] setting);
        return TAU_D10 * 10.0 / setting;
    endfunction

    // INTEGRATION
    real dt;
    initial begin
        dt = STEP_NS * 1e-9;
        #(STEP_NS / 2.0);
        forever begin
            if (!paused) step();
            #(STEP_NS);
        end
    end

    task automatic step();
        real i0, vin, t;
        t = $realtime;

        // copier: replication stores I0/2 on each array, and the leak drains A's overdrive
        // (cathodic) or B's (anodic) at the rate of the code that the splitter holds, which
        // the sequencer changes from DECAY to DECAYA one cycle into INTER
        if (rep) begin
            if (!dac_en) bad_rep++;
            i0 = (zero || !dac_en) ? 0.0 : dac_d * lsb(rng_q);
            ia = i0 / 2.0;
            ib = i0 / 2.0 * (1.0 + mismatch);
            ic = i0 / 2.0;
            ra = 1.0;
            rb = 1.0;
        end
        if (leak_a && decay_q != 4'd0) ra = (ra > dt / tau_leak(decay_q)) ? ra - dt / tau_leak(decay_q) : 0.0;
        if (leak_b && decay_q != 4'd0) rb = (rb > dt / tau_leak(decay_q)) ? rb - dt / tau_leak(decay_q) : 0.0;
        isource = (a_on ? ia * ra * ra : 0.0) + (b_on ? ib * rb * rb : 0.0) + (c_on ? ic : 0.0);
        if (isource > 0.0 && (src_e1 + src_e2 + src_dump) != 1) no_path++;

        // electrodes: a closed sink holds its electrode at VSS
        if (snk_e1 && snk_e2) begin
            iload = -vcap / R_LOAD;
            ve1 = 0.0;
            ve2 = 0.0;
        end else if (snk_e1) begin
            iload = src_e2 ? -isource : 0.0;
            ve1 = 0.0;
            ve2 = -(iload * R_LOAD + vcap);
        end else if (snk_e2) begin
            iload = src_e1 ? isource : 0.0;
            ve1 = iload * R_LOAD + vcap;
            ve2 = 0.0;
        end else begin
            if (isource > 0.0 && (src_e1 || src_e2)) no_return++;
            iload = 0.0;
            ve1 = vcap / 2.0;
            ve2 = -vcap / 2.0;
        end
        if (snk_e1 && !snk_e2 && src_e2) q_cathodic += -iload * dt;
        if (snk_e2 && !snk_e1 && src_e1) q_anodic += iload * dt;
        vcap += iload / C_LOAD * dt;
        if (ve1 < ve_min) ve_min = ve1;
        if (ve2 < ve_min) ve_min = ve2;

        // comparator: inner inputs at VSS while off; after enable it shows the wrong answer,
        // and after a pulse the level that the pulse forced, until it is valid
        vin = ve1 - ve2;
        if (!cmp_en) begin
            settled = 1'b0;
            enabled = 1'b0;
            cmp_out = 1'b0;
        end else if (!enabled) begin
            enabled = 1'b1;
            t_quiet = t;
            cmp_out = !(vin > cmp_offset);
        end else if (vin > 0.1 || vin < -0.1) begin
            settled = 1'b1;
            t_quiet = t;
            cmp_out = vin > cmp_offset;
        end else if (t - t_quiet <= cmp_valid) begin
            if (!settled) cmp_out = !(vin > cmp_offset);
        end else begin
            cmp_out = vin > cmp_offset;
        end
        case (cmp_mode)
            1: cmp = 1'b1;
            2: cmp = 1'b0;
            3: cmp = ($rtoi(t / 1000.0) % 2) == 1;
            default: cmp = cmp_out;
        endcase
    endtask

    task automatic clear();
        no_path = 0;
        no_return = 0;
        bad_rep = 0;
        ve_min = 0.0;
        q_cathodic = 0.0;
        q_anodic = 0.0;
    endtask
endmodule
