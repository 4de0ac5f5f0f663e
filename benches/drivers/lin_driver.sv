// Bench driver of the linearity bench: it takes the sequencer's place in the top cell
// (same vectors as rtl/kulora_seq.sv, the output complemented like it) and steps CODE 0..63
// in rising order from its own timing, with no clock, so that the simulator's time steps
// follow only the controls' edges: two edges a code.
//   REPLICATE: D = CODE, the copier's arrays replicate (A and C off).
//   READ 2 us (8 us for codes 0..2): replication off, arrays A + C hold and drive; the
//              source stays steered to E2, into the bench's source there. BUSY is high for
//              the whole READ; the bench averages its last microsecond. The longer reads of
//              the first codes let the output mirror's gate come down from VDDH (where ZERO
//              held it during code 0) on code 1's 0.625 uA.
// Code 0 starts with PREPARE, 4 us of the DAC on with every unit in its dump, as the
// sequencer does after IDLE. REPLICATE is the sequencer's 16 us for codes 0..2 (code 1
// starts from storage gates at VSS, held there by ZERO during code 0) and 5 us from code 3
// on, where the gates start one code away and settle with time constants under 0.5 us
// (code 3: 2.3 pF on about 5 uS): a shorter replication can only leave a larger error, so
// the bench is no kinder than the sequencer. The DAC stays on from PREPARE to the end (its restart is the function
// and residual rows' matter, not the transfer's); E2's sink stays open (the bench source
// holds E2; a closed sink would short it); E1's sink is closed. Decay is off; RANGE passes
// through from the pin; the other inputs are ignored.
`timescale 1ns/1ps
module lin_driver
    import kulora_pkg::*;
(
    input  logic [22:0] vin,
    output logic [30:0] vout
);
    wire rng = vin[13];
    wire unused = &{1'b0, vin[22:14], vin[12:0]};   // the other inputs are ignored

    logic       dac_en, rep, hold;
    logic [5:0] dac_d, code;
    logic [30:0] o;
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
        o[5]     = dac_en;                      // src_e2: from PREPARE on
        o[3]     = 1'b1;                        // snk_e1: E1 to VSS
        o[2]     = 1'b0;                        // snk_e2: open, E2 is the bench's
        o[1]     = rng;
    end

    initial begin
        {dac_en, rep, hold} = '0;
        dac_d = 6'd0;
        code  = 6'd0;
        #3000;                                  // 3 us for the bias to settle
        dac_en = 1'b1;                          // PREPARE
        #4000;
        for (int k = 0; k < 64; k++) begin
            code  = 6'(k);                      // REPLICATE
            dac_d = 6'(k);
            hold  = 1'b0;
            rep   = 1'b1;
            if (k <= 2) #16000; else #5000;
            rep   = 1'b0;                       // READ
            hold  = 1'b1;
            if (k <= 2) #8000; else #2000;
        end
        hold = 1'b0;
    end
endmodule
