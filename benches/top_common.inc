.include cells/kulora.spice

* SUPPLIES, REFERENCE AND RESET
VDDH vddh 0 {vddh}
VDD  vdd  0 {vdd}
IREF 0 iref dc 10u
RIREF iref 0 10meg
VRST rst_s 0 pwl(0 0 2u 0 2.005u {vdd})
RRST rst_s rst_n 1k
VHI hi_s 0 {vdd}
VLO lo_s 0 0

* DUT
* DECAYA takes DECAY's pins: equal codes
XDUT vddh vdd 0 iref clk rst_n trig c5 c4 c3 c2 c1 c0 rng k3 k2 k1 k0 k3 k2 k1 k0
+ p7 p6 p5 p4 p3 p2 p1 p0 e1 e2 busy kulora
CBUSY busy 0 10f

