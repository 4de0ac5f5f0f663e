// Shared definitions of the kulora logic.
`timescale 1ns/1ps
package kulora_pkg;
    // Code to the copier's array region (five one-hot sizes). Each region spans at most
    // 2.35:1 in current, so the memory overdrive stays within 0.30..0.46 V (plan, R2).
    // Code 0 takes the smallest region; its storage gates are held at VSS anyway.
    function automatic logic [4:0] region(input logic [5:0] c);
        if (c <= 6'd2)       region = 5'b00001;
        else if (c <= 6'd5)  region = 5'b00010;
        else if (c <= 6'd12) region = 5'b00100;
        else if (c <= 6'd28) region = 5'b01000;
        else                 region = 5'b10000;
    endfunction
endpackage
