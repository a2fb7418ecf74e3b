* ----------------------------------------------------------------------------
* manual.inc  Mode pins of the front end, enabled in manual range
* ----------------------------------------------------------------------------

* EN high, AUTO low and CLK held low, each from the host through 1 kOhm
Ven     en_src    0     {vdd}
Ren     en_src    en    1k
Vauto   auto_src  0     0
Rauto   auto_src  auto  1k
Vclk    clk_src   0     0
Rclk    clk_src   clk   1k

* host input on RANGE_ACT
Cact    range_act 0     5f
