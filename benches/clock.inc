* CLOCK
* 1 MHz, 50 % duty, 2 ns edges, 50 ohm source; CLK high is P1.
Vclk_src clk_s 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
Rclk clk_s clk 50

* TIME-STEP GUIDE
* ngspice once took 0.5 ns steps across the comparator's regeneration, and a sixth of the
* decisions went the wrong way. This source's corners, every 0.5 ns from 2 to 12 ns after each
* rising clock edge, are breakpoints that keep the step short while the comparator decides at
* any corner. Eleven 0.1 ns pulses did the same with 44 unevenly spaced breakpoints a cycle
* and took half as much CPU again. It drives only its own resistor.
Vguide guide 0 pwl(0 0 2n 0 2.5n 1 3n 0 3.5n 1 4n 0 4.5n 1 5n 0 5.5n 1 6n 0 6.5n 1 7n 0 7.5n 1 8n 0 8.5n 1 9n 0 9.5n 1 10n 0 10.5n 1 11n 0 11.5n 1 12n 0 1u 0) r=0
Rguide guide 0 1k
