* 50 MHz clock through 50 ohm, rising at 5 ns + k 20 ns, and the encoder reset for the first clock
vclk clkin 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clkin CLK 50
vrst RST_N 0 pwl(0 0 25n 0 25.1n {vdd})
