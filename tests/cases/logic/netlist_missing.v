module sequencer(clk, rst_n, busy);
  input clk;
  input rst_n;
  output busy;
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0101_),
    .Q(\state[0] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_2 \state[1]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0102_),
    .Q(\state[1] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_4 \state[3]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0104_),
    .Q(\state[3] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__nor2_1 _0555_ (
    .A(\state[0] ),
    .B(\state[1] ),
    .Y(_0101_));
  sky130_fd_sc_hd__dfrtp_1 \state_d[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0105_),
    .Q(\state_d[0] ),
    .RESET_B(rst_n));
endmodule
