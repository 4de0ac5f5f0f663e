// d_cosim wrapper of the sequencer: one input vector and one output vector, because
// the generated C++ interface may reorder separate ports. In an XSPICE instance
// the first node of each list is the vector's most significant bit.
//   vin  = {clk, rst_n, trig, code[5:0], rng, decay[3:0], pw[7:0], cmp}                 (23)
//   vout = ~{busy, dac_en, dac_d[5:0], rep, a_on, b_on, c_on, leak_a, leak_b, zero,
//            reg_sel[4:0], decay_q[3:0], src_e1, src_e2, src_dump, snk_e1, snk_e2,
//            rng_q, cmp_en}                                                            (31)
// The output vector is the complement of the registers: in the top cell each bit leaves its
// bridge into one kit inverter, which restores the register's sense at the block's pin.
`timescale 1ns/1ps
module kulora_seq (
    input  logic [22:0] vin,
    output logic [30:0] vout
);
    logic [30:0] q;
    assign vout = ~q;
    sequencer u_seq (
        .clk(vin[22]), .rst_n(vin[21]), .trig(vin[20]), .code(vin[19:14]), .rng(vin[13]),
        .decay(vin[12:9]), .pw(vin[8:1]), .cmp(vin[0]),
        .busy(q[30]), .dac_en(q[29]), .dac_d(q[28:23]), .rep(q[22]),
        .a_on(q[21]), .b_on(q[20]), .c_on(q[19]), .leak_a(q[18]), .leak_b(q[17]),
        .zero(q[16]), .reg_sel(q[15:11]), .decay_q(q[10:7]), .src_e1(q[6]),
        .src_e2(q[5]), .src_dump(q[4]), .snk_e1(q[3]), .snk_e2(q[2]),
        .rng_q(q[1]), .cmp_en(q[0])
    );
endmodule
