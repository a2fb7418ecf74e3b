* ----------------------------------------------------------------------------
* modes.inc  Host pins of the automatic range benches
* ----------------------------------------------------------------------------

* The controller runs event-driven, and the bench drives its LOAD node
* ctl_load, which starts the hold counter near its end and reaches no pin
* of pura.
.include ctl_event.inc

* ------------------------------------------------ host pins
* CLK at 32.768 kHz with 20 ns edges through 1 kOhm, rising edge k at
* (k + 0.5) periods
.param clock_period={1/32768}
Vclk    clk_src   0     pulse(0 {vdd} {clock_period/2} 20n 20n {clock_period/2-20n} {clock_period})
Rclk    clk_src   clk   1k
Cact    range_act 0     5f
