// Shared definitions of the kulora logic.
`timescale 1ns/1ps
package kulora_pkg;
    // Sequencer states, binary. The unused codes decode to IDLE; the package holds the type
    // so that a testbench can force an illegal code into the state register.
    typedef enum logic [3:0] {
        S_IDLE      = 4'd0,
        S_PREPARE   = 4'd1,
        S_REPLICATE = 4'd2,
        S_WARM_C    = 4'd3,
        S_MBB_C     = 4'd4,
        S_CATHODIC  = 4'd5,
        S_INTER     = 4'd6,
        S_WARM_A    = 4'd7,
        S_MBB_A     = 4'd8,
        S_ANODIC    = 4'd9,
        S_BAL_WAIT  = 4'd10,  // rest: E2 to VSS, E1 floating, comparator settling, then reads
        S_BAL_PULSE = 4'd11   // the five steps of one balance pulse
    } state_t;

    // Code to the copier's array region (five one-hot sizes). Each region spans at most
    // 2.35:1 in current, so the memory overdrive stays within 0.30..0.46 V. Code 0 takes
    // the smallest region, because its storage gates are held at VSS anyway.
    function automatic logic [4:0] region(input logic [5:0] c);
        if (c <= 6'd2)       region = 5'b00001;
        else if (c <= 6'd5)  region = 5'b00010;
        else if (c <= 6'd12) region = 5'b00100;
        else if (c <= 6'd28) region = 5'b01000;
        else                 region = 5'b10000;
    endfunction
endpackage
