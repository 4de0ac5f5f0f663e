* CLOCK
VCLK clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
RCLK clk_s clk 1k
