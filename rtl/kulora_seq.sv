// The sequencer behind one input vector and one output vector, for d_cosim.
`timescale 1ns/1ps
module kulora_seq (
    input  logic [26:0] vin,     // the first node of an XSPICE list is the vector's top bit
    output logic [31:0] vout
);
    // The outputs leave complemented: in the top cell each bridge drives one kit inverter,
    // which restores the register's sense at the block's pin. A generated C++ interface may
    // reorder separate ports, hence the two vectors.
    logic [31:0] q;
    assign vout = ~q;

    sequencer u_seq (
        // INPUT VECTOR
        .clk     (vin[26]),
        .rst_n   (vin[25]),
        .trig    (vin[24]),
        .code    (vin[23:18]),
        .rng     (vin[17]),
        .decay   (vin[16:13]),
        .decaya  (vin[12:9]),
        .pw      (vin[8:1]),
        .cmp     (vin[0]),
        // OUTPUT VECTOR
        .busy    (q[30]),
        .dac_en  (q[29]),
        .dac_d   (q[28:23]),
        .rep     (q[22]),
        .a_on    (q[21]),
        .b_on    (q[20]),
        .c_on    (q[19]),
        .leak_a  (q[18]),
        .leak_b  (q[17]),
        .zero    (q[16]),
        .reg_sel (q[15:11]),
        .decay_q (q[10:7]),
        .src_e1  (q[6]),
        .src_e2  (q[5]),
        .src_dump(q[4]),
        .snk_e1  (q[3]),
        .snk_e2  (q[2]),
        .rng_q   (q[1]),
        .cmp_en  (q[0]),
        .pre     (q[31])
    );
endmodule
