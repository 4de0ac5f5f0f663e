// Linearity bench driver: steps CODE 0..63 in the sequencer's place, without a clock.
`timescale 1ns/1ps
module lin_driver
    import kulora_pkg::*;
(
    input  logic [26:0] vin,
    output logic [31:0] vout
);
    wire rng = vin[17];
    wire unused = &{1'b0, vin[26:18], vin[16:0]};   // the other inputs are ignored

    logic       dac_en, rep, hold;
    logic [5:0] dac_d, code;
    logic [31:0] o;
    assign vout = ~o;                           // complemented, as rtl/kulora_seq.sv
    always_comb begin
        o        = '0;
        o[30]    = hold;                        // busy: the read
        o[29]    = dac_en;
        o[28:23] = dac_d;
        o[22]    = rep;
        o[21]    = hold;                        // a_on
        o[19]    = hold;                        // c_on
        o[16]    = (code == 6'd0);              // zero
        o[15:11] = region(code);                // reg_sel
        o[5]     = hold | (code > 6'd2);        // src_e2: off in REPLICATE up to code 2
        o[3]     = 1'b1;                        // snk_e1: E1 to VSS
        o[2]     = 1'b0;                        // snk_e2: open, E2 is the bench's
        o[1]     = rng;
        o[31]    = dac_en & ~o[5];              // pre: precharge while the source is off
    end

    initial begin
        {dac_en, rep, hold} = '0;
        dac_d = 6'd0;
        code  = 6'd0;
        #3000;                                  // 3 us for the bias to settle
        dac_en = 1'b1;                          // PREPARE
        #4000;
        for (int k = 0; k < 64; k++) begin
            // REPLICATE. Codes 1 and 2 start as a pulse does: the source off, so the
            // mirror's gate is precharged, and the sequencer's 16 us, because region 0's
            // memory settles slowly and code 1 starts from gates that ZERO held at VSS.
            // From code 3 on the source stays on E2, and a code's own current brings the
            // gate back down within its read.
            code  = 6'(k);
            dac_d = 6'(k);
            hold  = 1'b0;
            rep   = 1'b1;
            if (k == 1 || k == 2) #16000; else #5000;
            rep   = 1'b0;                       // READ
            hold  = 1'b1;
            if (k == 1 || k == 2) #4000; else #2000;
        end
        hold = 1'b0;
    end
endmodule
