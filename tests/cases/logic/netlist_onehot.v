module sequencer(clk, rst_n, busy);
  input clk;
  input rst_n;
  output busy;
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0100_),
    .Q(\state[0] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 \state[1]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0101_),
    .Q(\state[1] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 \state[2]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0102_),
    .Q(\state[2] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 \state[3]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0103_),
    .Q(\state[3] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 \state[4]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0104_),
    .Q(\state[4] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 \state[5]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0105_),
    .Q(\state[5] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 \state[6]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0106_),
    .Q(\state[6] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 \state[7]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0107_),
    .Q(\state[7] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 \state[8]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0108_),
    .Q(\state[8] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 \state[9]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0109_),
    .Q(\state[9] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 \state[10]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0110_),
    .Q(\state[10] ),
    .RESET_B(rst_n));
  sky130_fd_sc_hd__dfrtp_1 \state[11]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0111_),
    .Q(\state[11] ),
    .RESET_B(rst_n));
endmodule
