PURA powerdown: supply current with EN low, controller on transistors
* ----------------------------------------------------------------------------
* powerdown.sp  Supply current in power-down, three states of CLK
* ----------------------------------------------------------------------------

.include blocks.inc
.include ctl_cells.inc

* EN is held low by the host. CLK runs at 32.768 kHz, then is held low, then
* is left floating, which is taken as 100 MOhm to mid-supply, the worst
* place for a gate input. AUTO floats throughout.
.param period={1/32768}

* ------------------------------------------------ cell, reference, pad and load
Vcell   cell      0      {vdd}
Rcell   cell      vdd    10
Vref    vref_src  0      0.6
Rref    vref_src  vref   10
Cpad    tin       0      20p
Rload   out       vref   50k
Cload   out       vref   5p

* ------------------------------------------------ coil, EMF at zero
Lcoil   vref      coil   0.9
Rcoil   coil      tin    2k

* ------------------------------------------------ host pins
Ven     en_src    0      0
Ren     en_src    en     1k
Vrange  rsel      0      0
Rrange  rsel      range  1k
Vmid    mid       0      {vdd/2}
Rauto   mid       auto   100meg
Vclk    clk_src   0      pulse(0 {vdd} {period/4} 20n 20n {period/2-20n} {period})
Rclk    clk_src   clk    1k
Cact    range_act 0      5f

Xdut    vdd 0 vref tin out range auto en clk range_act pura

.control
save i(vcell)

* CLK running, two periods after one to settle
tran 100n 91.55u
meas tran i_run avg i(vcell) from=30.52u to=91.55u
let idd_run_na = -i_run*1e9
echo "idd_run_na = $&idd_run_na"
set run_na = "$&idd_run_na"

* CLK held low
alter @vclk[pulse] = [ 0 0 0 1n 1n 1 2 ]
op
let idd_held_na = -i(vcell)*1e9
echo "idd_held_na = $&idd_held_na"
set held_na = "$&idd_held_na"

* CLK floating
alter rclk = 100meg
alter @vclk[pulse] = [ 0.5 0.5 0 1n 1n 1 2 ]
op
let idd_float_na = -i(vcell)*1e9
echo "idd_float_na = $&idd_float_na"

* the worst of the three, each taken from its own analysis
let idd_off_na = $run_na
if $held_na > idd_off_na
  let idd_off_na = $held_na
end
if idd_float_na > idd_off_na
  let idd_off_na = idd_float_na
end
echo "idd_off_na = $&idd_off_na"
.endc
