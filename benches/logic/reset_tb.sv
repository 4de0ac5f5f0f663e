// Reset test of the sequencer: every output bit must be known under reset, whatever the inputs do.
`timescale 1ns/1ps
module reset_tb;
    logic        clk;
    logic        rst_n;
    logic [24:0] pins;               // {trig, code, rng, decay, decaya, pw, cmp}
    wire  [31:0] vout;
    int          unknowns = 0;
    int          looks = 0;

    localparam int RELEASE_EDGES = 24;

    kulora_seq dut (.vin({clk, rst_n, pins}), .vout(vout));

    task automatic look(input string when);
        looks++;
        for (int i = 0; i < 32; i++) begin
            if ($isunknown(vout[i])) begin
                unknowns++;
                if (unknowns <= 20) $display("  unknown: vout[%0d] = %b %s", i, vout[i], when);
            end
        end
    endtask

    task automatic edges_in_reset(input int n, input logic [24:0] during, input string label);
        for (int i = 0; i < n; i++) begin
            #250 pins = during;
            #250 clk = 1'b0;
            #0 clk = 1'b1;
            #1 look($sformatf("after edge %0d in reset, %s", i + 1, label));
            #499 clk = 1'b0;
        end
    endtask

    // After the release every output must stay known with known inputs: a register that
    // reset leaves out shows here, before any TRIG loads it.
    task automatic edges_after_release(input int n, input logic [24:0] preset, input string label);
        pins = $isunknown(preset) ? '0 : preset;
        #250 clk = 1'b0;
        for (int i = 0; i < n; i++) begin
            #250 clk = 1'b1;
            #1 look($sformatf("after edge %0d past the release, %s", i + 1, label));
            #249 clk = 1'b0;
            #500;
        end
    endtask

    // one pattern: inputs set before reset, reset with the clock stopped, then clock edges in
    // reset with the inputs moving between X, 0 and 1, then edges after the release
    task automatic pattern(input logic [24:0] preset, input logic clock, input string label);
        pins = preset;
        clk = clock;
        #300 rst_n = 1'b0;
        #1 look({"at reset, clock stopped, ", label});
        edges_in_reset(1, {25{1'bx}}, label);
        edges_in_reset(1, '0, label);
        edges_in_reset(1, '1, label);
        edges_in_reset(1, preset, label);
        #200 rst_n = 1'b1;
        #1 look({"at the release, ", label});
        edges_after_release(RELEASE_EDGES, preset, label);
    endtask

    // a started pulse, stopped by reset with unknown inputs
    task automatic pulse_then_reset();
        rst_n = 1'b1;
        pins = {1'b0, 6'd48, 1'b1, 4'd10, 4'd10, 8'd100, 1'b0};
        repeat (3) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
        end
        pins[24] = 1'b1;
        repeat (40) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
        end
        // BUSY leaves complemented; without a pulse under way this pattern tests nothing
        if (vout[30] !== 1'b0) begin
            $display("reset_tb: no pulse under way before the mid-pulse reset");
            $finish;
        end
        pattern({25{1'bx}}, 1'b0, "mid-pulse, inputs X");
    endtask

    initial begin
        // power-up: registers and inputs unknown, clock stopped
        #1;
        pattern({25{1'bx}}, 1'bx, "power-up, clock and inputs X");
        pattern('0, 1'b0, "inputs 0");
        pattern('1, 1'b1, "inputs 1, clock high");
        pattern(25'h0AAAAAA, 1'b0, "inputs 0101");
        pattern(25'h1555555, 1'b0, "inputs 1010");
        pattern({25{1'bz}}, 1'bz, "clock and inputs Z");
        pulse_then_reset();
        $display("looks = %0d", looks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
