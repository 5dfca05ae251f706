* ----------------------------------------------------------------------------
* range_stimulus.sp : logic sources and tran line of the range deck
* ----------------------------------------------------------------------------
vclk     clk_drv   vssl2   pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst     rst_drv   vssl2   pwl(0 0  200n 0  201n {vdd})
vrange   range_drv vssl2   pwl(0 0  0.3u 0  0.301u {vdd}  4.2u {vdd}  4.201u 0)
rclk     clk_drv   clk     1k
.control
tran 1n 8.1u 0 5n
.endc
