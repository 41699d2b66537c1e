* supplies, 100 MHz clock and reset of the channel benches
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vclk clk_src 0 pulse(0 {vdd_dig} 5n {edge} {edge} {5n - edge} 10n)
rclk clk_src clk_in 50
vrst rst_n_in 0 pwl(0 0 25n 0 {25n + edge} {vdd_dig})
