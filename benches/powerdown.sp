PURA powerdown: supply current with EN low, controller on transistors
* ----------------------------------------------------------------------------
* powerdown.sp  Supply current in power-down, three states of CLK
* ----------------------------------------------------------------------------

.include blocks.inc
.include ../build/ctl/pura_ctl.spice

* One front end for each state of CLK, each from its own cell: CLK running
* at 32.768 kHz, held low, and left floating. An undriven pin is taken as
* 100 MOhm to mid-supply, the worst place for a gate input. AUTO floats in
* every copy, and EN is held low by the host.
.param period={1/32768}

* ------------------------------------------------ common pins
Vref      vref_src  0          0.6
Rref      vref_src  vref       10
Vmid      mid       0          {vdd/2}
Ven       en_src    0          0
Vrange    rsel      0          0

* ------------------------------------------------ CLK running
Vcell_run   cell_run   0         {vdd}
Rcell_run   cell_run   vdd_run   10
Vclk_run    clk_src    0         pulse(0 {vdd} {period/4} 20n 20n {period/2-20n} {period})
Rclk_run    clk_src    clk_run   1k
Ren_run     en_src     en_run    1k
Rauto_run   mid        auto_run  100meg
Rrange_run  rsel       range_run 1k
Cpad_run    tin_run    0         20p
Lcoil_run   vref       coil_run  0.9
Rcoil_run   coil_run   tin_run   2k
Rload_run   out_run    vref      50k
Cact_run    act_run    0         5f
Xrun  vdd_run 0 vref tin_run out_run range_run auto_run en_run clk_run act_run pura

* ------------------------------------------------ CLK held low
Vcell_held  cell_held  0          {vdd}
Rcell_held  cell_held  vdd_held   10
Rclk_held   0          clk_held   1k
Ren_held    en_src     en_held    1k
Rauto_held  mid        auto_held  100meg
Rrange_held rsel       range_held 1k
Cpad_held   tin_held   0          20p
Lcoil_held  vref       coil_held  0.9
Rcoil_held  coil_held  tin_held   2k
Rload_held  out_held   vref       50k
Cact_held   act_held   0          5f
Xheld vdd_held 0 vref tin_held out_held range_held auto_held en_held clk_held act_held pura

* ------------------------------------------------ CLK floating
Vcell_float  cell_float  0           {vdd}
Rcell_float  cell_float  vdd_float   10
Rclk_float   mid         clk_float   100meg
Ren_float    en_src      en_float    1k
Rauto_float  mid         auto_float  100meg
Rrange_float rsel        range_float 1k
Cpad_float   tin_float   0           20p
Lcoil_float  vref        coil_float  0.9
Rcoil_float  coil_float  tin_float   2k
Rload_float  out_float   vref        50k
Cact_float   act_float   0           5f
Xfloat vdd_float 0 vref tin_float out_float range_float auto_float en_float clk_float act_float pura

.control
save i(vcell_run) i(vcell_held) i(vcell_float)
* four clock periods, averaged over the last two
tran 100n 122.07u
meas tran i_run avg i(vcell_run) from=61.04u to=122.07u
meas tran i_held avg i(vcell_held) from=61.04u to=122.07u
meas tran i_float avg i(vcell_float) from=61.04u to=122.07u
let idd_run_na = -i_run*1e9
let idd_held_na = -i_held*1e9
let idd_float_na = -i_float*1e9
echo "idd_run_na = $&idd_run_na"
echo "idd_held_na = $&idd_held_na"
echo "idd_float_na = $&idd_float_na"
let idd_off_na = idd_run_na
if idd_held_na > idd_off_na
  let idd_off_na = idd_held_na
end
if idd_float_na > idd_off_na
  let idd_off_na = idd_float_na
end
echo "idd_off_na = $&idd_off_na"
.endc
