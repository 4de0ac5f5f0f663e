// Upsets of the routed sequencer's state register: every unused code, and every bit of every state flipped.
`timescale 1ns/1ps
module upset_tb;
    localparam int PW          = 5;
    localparam int PULSE_LIMIT = 600;      // cycles of a pulse with 16 balance pulses, and margin
    localparam int TRACE       = 300;      // cycles compared from TRIG on
    localparam logic [31:0] CONTROLS = ~32'h0001_FF82;   // all but ZERO, REG_SEL, DECAY_Q, RNG_Q

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        trig  = 1'b0;
    logic        cmp   = 1'b0;             // stuck low: balance always gives its 16 pulses
    logic [3:0]  upset = 4'd0;             // the state code that the flops show for one cycle
    wire  [31:0] q;

    always #500 clk = ~clk;

    // ROUTED NETLIST
    sequencer dut (
        .clk(clk), .rst_n(rst_n), .trig(trig), .code(6'd48), .rng(1'b1), .decay(4'd10),
        .decaya(4'd10), .pw(8'(PW)), .cmp(cmp),
        .busy(q[30]), .dac_en(q[29]), .dac_d(q[28:23]), .rep(q[22]), .a_on(q[21]), .b_on(q[20]),
        .c_on(q[19]), .leak_a(q[18]), .leak_b(q[17]), .zero(q[16]), .reg_sel(q[15:11]),
        .decay_q(q[10:7]), .src_e1(q[6]), .src_e2(q[5]), .src_dump(q[4]), .snk_e1(q[3]),
        .snk_e2(q[2]), .rng_q(q[1]), .cmp_en(q[0]), .pre(q[31])
    );

    // state_now, force_state and release_state, written by the flow from the netlist's flop names
    `include "state_flops.vh"

    int          upsets = 0;
    int          failures = 0;
    logic [31:0] reference [TRACE];
    logic [31:0] trace [TRACE];
    logic [31:0] idle_q;

    // one pulse from a TRIG raised 300 ns after an edge, sampled 400 ns after each edge
    task automatic record();
        @(posedge clk);
        #300 trig = 1'b1;
        for (int k = 0; k < TRACE; k++) begin
            @(posedge clk);
            #400 trace[k] = q;
            if (k == 8) trig = 1'b0;
        end
    endtask

    // back to IDLE, with its outputs held for ten cycles
    task automatic settle(output bit ok);
        int quiet;
        quiet = 0;
        ok = 1'b0;
        for (int k = 0; k < PULSE_LIMIT && !ok; k++) begin
            @(posedge clk);
            #400;
            if (state_now === 4'd0 && (q & CONTROLS) === (idle_q & CONTROLS)) quiet++;
            else quiet = 0;
            ok = (quiet == 10);
        end
    endtask

    // The upset: from the edge where the state register holds `when` (with a pulse started
    // unless that is IDLE), the flops show `code` for one cycle.
    task automatic hit(input logic [3:0] when, input logic [3:0] code, input bit flip, input string label);
        bit reached, ok;
        int mismatches;

        upsets++;
        reached = (when == 4'd0);
        if (when != 4'd0) begin
            @(posedge clk);
            #300 trig = 1'b1;
        end
        for (int k = 0; k < PULSE_LIMIT && !reached; k++) begin
            @(posedge clk);
            #300 reached = (state_now === when);
        end
        if (!reached) begin
            failures++;
            $display("  FAIL %s: state %0d never reached", label, when);
            trig = 1'b0;
            return;
        end
        if (when == 4'd0) begin
            @(posedge clk);
            #300;
        end
        upset = flip ? state_now ^ code : code;
        force_state();
        @(posedge clk);
        #300 release_state();
        trig = 1'b0;

        settle(ok);
        if (!ok) begin
            failures++;
            $display("  FAIL %s: no IDLE within %0d cycles (state %b)", label, PULSE_LIMIT, state_now);
            // only a reset recovers; the next upset starts clean
            rst_n = 1'b0;
            #2000 rst_n = 1'b1;
            return;
        end
        record();
        mismatches = 0;
        for (int k = 0; k < TRACE; k++) if (trace[k] !== reference[k]) mismatches++;
        if (mismatches > 0) begin
            failures++;
            $display("  FAIL %s: the next pulse differs in %0d cycles", label, mismatches);
        end
        settle(ok);
    endtask

    initial begin
        bit ok;
        #2300 rst_n = 1'b1;
        #3000;
        idle_q = q;
        // the reference is the second pulse, whose block registers start from the first's
        record();
        settle(ok);
        record();
        for (int k = 0; k < TRACE; k++) reference[k] = trace[k];
        settle(ok);
        if (!ok || reference[0][30] !== 1'b0 || reference[3][30] !== 1'b1) begin
            $display("upset_tb: the reference pulse did not run");
            $finish;
        end

        // unused codes, in IDLE and in the cathodic phase
        for (int c = 12; c < 16; c++) begin
            hit(4'd0, 4'(c), 1'b0, $sformatf("code %0d in IDLE", c));
            hit(4'd5, 4'(c), 1'b0, $sformatf("code %0d in CATHODIC", c));
        end

        // one bit flipped in every state
        for (int s = 0; s < 12; s++)
            for (int b = 0; b < 4; b++)
                hit(4'(s), 4'b0001 << b, 1'b1, $sformatf("state %0d, bit %0d flipped", s, b));

        $display("upsets = %0d", upsets);
        $display("upset_failures = %0d", failures);
        $finish;
    end
endmodule
