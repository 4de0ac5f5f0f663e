.subckt kulora_buf A Y VDD VSS
* The sequencer's output vector is the complement of its registers, so the inverter gives
* the block pin the register's own sense.
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few ns edges
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise matched to fall
.ends kulora_buf

.subckt kulora VDDH VDD VSS IREF CLK RST_N TRIG CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RANGE
+ DECAY3 DECAY2 DECAY1 DECAY0 DECAYA3 DECAYA2 DECAYA1 DECAYA0 PW7 PW6 PW5 PW4 PW3 PW2 PW1 PW0
+ E1 E2 BUSY

* SEQUENCER
* The deck that includes this cell defines the model kulora_seq (d_cosim, build/rtl/kulora_seq.so).
* Input pins enter the bridges directly, because a kit buffer on each cost about 50 time
* points at every clock edge.
AIN [CLK RST_N TRIG CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RANGE DECAY3 DECAY2 DECAY1 DECAY0
+ DECAYA3 DECAYA2 DECAYA1 DECAYA0 PW7 PW6 PW5 PW4 PW3 PW2 PW1 PW0 cmp]
+ [d_clk d_rst d_trig d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rng d_k3 d_k2 d_k1 d_k0
+ d_a3 d_a2 d_a1 d_a0 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_cmp] kulora_adc
ASEQ [d_clk d_rst d_trig d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rng d_k3 d_k2 d_k1 d_k0
+ d_a3 d_a2 d_a1 d_a0 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_cmp]
+ [q_pre q_busy q_en q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_rep q_aon q_bon q_con q_la q_lb q_zero
+ q_g4 q_g3 q_g2 q_g1 q_g0 q_k3 q_k2 q_k1 q_k0 q_se1 q_se2 q_sd q_ke1 q_ke2 q_rng q_cen]
+ kulora_seq
AOUT [q_pre q_busy q_en q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_rep q_aon q_bon q_con q_la q_lb q_zero
+ q_g4 q_g3 q_g2 q_g1 q_g0 q_k3 q_k2 q_k1 q_k0 q_se1 q_se2 q_sd q_ke1 q_ke2 q_rng q_cen]
+ [s_pre s_busy s_en s_d5 s_d4 s_d3 s_d2 s_d1 s_d0 s_rep s_aon s_bon s_con s_la s_lb s_zero
+ s_g4 s_g3 s_g2 s_g1 s_g0 s_k3 s_k2 s_k1 s_k0 s_se1 s_se2 s_sd s_ke1 s_ke2 s_rng s_cen]
+ kulora_dac
.model kulora_adc adc_bridge(in_low=0.6 in_high=1.2 rise_delay=1n fall_delay=1n)
.model kulora_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)

* OUTPUT BUFFERS
XBO0  s_busy BUSY    VDD VSS kulora_buf
XBO1  s_en   dac_en  VDD VSS kulora_buf
XBO2  s_d5   dac_d5  VDD VSS kulora_buf
XBO3  s_d4   dac_d4  VDD VSS kulora_buf
XBO4  s_d3   dac_d3  VDD VSS kulora_buf
XBO5  s_d2   dac_d2  VDD VSS kulora_buf
XBO6  s_d1   dac_d1  VDD VSS kulora_buf
XBO7  s_d0   dac_d0  VDD VSS kulora_buf
XBO8  s_rep  rep     VDD VSS kulora_buf
XBO9  s_aon  a_on    VDD VSS kulora_buf
XBO10 s_bon  b_on    VDD VSS kulora_buf
XBO11 s_con  c_on    VDD VSS kulora_buf
XBO12 s_la   leak_a  VDD VSS kulora_buf
XBO13 s_lb   leak_b  VDD VSS kulora_buf
XBO14 s_zero zero    VDD VSS kulora_buf
XBO15 s_g4   reg4    VDD VSS kulora_buf
XBO16 s_g3   reg3    VDD VSS kulora_buf
XBO17 s_g2   reg2    VDD VSS kulora_buf
XBO18 s_g1   reg1    VDD VSS kulora_buf
XBO19 s_g0   reg0    VDD VSS kulora_buf
XBO20 s_k3   dec3    VDD VSS kulora_buf
XBO21 s_k2   dec2    VDD VSS kulora_buf
XBO22 s_k1   dec1    VDD VSS kulora_buf
XBO23 s_k0   dec0    VDD VSS kulora_buf
XBO24 s_se1  src_e1  VDD VSS kulora_buf
XBO25 s_se2  src_e2  VDD VSS kulora_buf
XBO26 s_sd   src_dump VDD VSS kulora_buf
XBO27 s_ke1  snk_e1  VDD VSS kulora_buf
XBO28 s_ke2  snk_e2  VDD VSS kulora_buf
XBO29 s_rng  rng     VDD VSS kulora_buf
XBO30 s_cen  cmp_en  VDD VSS kulora_buf
XBO31 s_pre  pre     VDD VSS kulora_buf

* ANALOG BLOCKS
XBIAS IREF ib_dac ib_cmp is_spl ib_cp ib_hb VDD VDDH VSS bias
XDAC  ib_dac dac_d0 dac_d1 dac_d2 dac_d3 dac_d4 dac_d5 dac_en idac VDD VSS dac
XCP   idac idac icp rep a_on b_on c_on leak_a leak_b zero reg0 reg1 reg2 reg3 reg4
+     dec0 dec1 dec2 dec3 is_spl ib_cp VDD VSS copier
XHB   icp ib_hb src_e1 src_e2 src_dump snk_e1 snk_e2 rng zero pre E1 E2 VDD VDDH VSS hbridge
XCMP  E1 E2 cmp_en cmp ib_cmp VDD VSS comparator

* WIRE LOADS
Cw_idac idac VSS 30f  $ DAC to copier, 300 um
Cw_icp  icp  VSS 30f  $ copier to H-bridge, 300 um
Cw_e1   E1   VSS 200f $ H-bridge to the E1 pad
Cw_e2   E2   VSS 200f $ H-bridge to the E2 pad
.ends kulora
