// Bench driver of the linearity bench: it takes the sequencer's place in the top cell
// (same vectors as rtl/kulora_seq.sv) and steps CODE 0..63 in rising order, each with
// the sequencer's timing: PREPARE 4 us (DAC on, all units in the dump), REPLICATE 16 us,
// WARM 1 us (arrays A + C into the dump), MBB 1 us (source to E2, sink closed), then
// READ 3 us with E2's sink open, the current flowing into the bench's source at E2.
// BUSY marks the last 1 us of READ: the bench averages the current there. Decay is off.
// RANGE passes through from the pin; the other inputs are ignored.
`timescale 1ns/1ps
module lin_driver
    import kulora_pkg::*;
(
    input  logic [22:0] vin,
    output logic [30:0] vout
);
    wire clk = vin[22], rst_n = vin[21], rng = vin[13];
    wire unused = &{1'b0, vin[20:14], vin[12:0]};   // the other inputs are ignored
    logic [6:0] code;                 // 64 = done
    logic [4:0] t;                    // cycle within the code's 25 us
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin code <= 7'd0; t <= 5'd0; end
        else if (code != 7'd64) begin
            if (t == 5'd24) begin t <= 5'd0; code <= code + 7'd1; end
            else t <= t + 5'd1;
        end
    end
    wire [5:0] c    = code[5:0];
    wire       run  = (code != 7'd64);
    wire       prep = run && (t < 5'd4);
    wire       repl = run && (t >= 5'd4) && (t < 5'd20);
    wire       warm = run && (t == 5'd20);
    wire       mbb  = run && (t == 5'd21);
    wire       rd   = run && (t >= 5'd22);
    wire       win  = run && (t == 5'd24);
    logic [30:0] o;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) o <= 31'd0;
        else begin
            o        <= '0;
            o[30]    <= win;                       // busy: the read window
            o[29]    <= prep | repl;               // dac_en
            o[28:23] <= repl ? c : 6'd0;           // dac_d
            o[22]    <= repl;                      // rep
            o[21]    <= warm | mbb | rd;           // a_on
            o[19]    <= warm | mbb | rd;           // c_on
            o[16]    <= (c == 6'd0);               // zero
            o[15:11] <= region(c);                 // reg_sel
            o[6]     <= 1'b0;                      // src_e1
            o[5]     <= mbb | rd;                  // src_e2
            o[4]     <= warm;                      // src_dump
            o[3]     <= 1'b1;                      // snk_e1
            o[2]     <= ~rd;                       // snk_e2
            o[1]     <= rng;                       // rng_q
        end
    end
    assign vout = o;
endmodule
