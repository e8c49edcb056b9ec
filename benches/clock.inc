* CLOCK
* 1 MHz, 50 % duty, 2 ns edges, 50 ohm source; CLK high is P1.
Vclk_src clk_s 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
Rclk clk_s clk 50
