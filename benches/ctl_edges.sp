PURA controller edges: output transitions of pura_ctl into their loads
* ----------------------------------------------------------------------------
* ctl_edges.sp  Output edges of the final netlist into their load
* ----------------------------------------------------------------------------

* The flow's final netlist, written as SPICE on the kit's cells by make ctl
.include ../build/ctl/pura_ctl.spice

.param period=30.517578u
.param edge=1n
.param rsource=1k
.csparam supply={vdd}

* ------------------------------------------------ zinc-air cell
Vcell   cell   0      {vdd}
Rcell   cell   vpwr   10

* ------------------------------------------------ host pins, each through 1 kOhm
* EN rises at 5 us, so RST falls at the sixth clock edge. In manual mode
* RANGE rises at 175 us, and RST rises with the range register three edges
* later; RANGE falls at 265 us.
Vclk    clk_s    0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Ven     en_s     0  pwl(0 0  5u 0  {5u+edge} {vdd})
Vrange  range_s  0  pwl(0 0  175u 0  {175u+edge} {vdd}  265u {vdd}  {265u+edge} 0)
Vauto   auto_s   0  0
Vatt    att_s    0  0
Vrel    rel_s    0  0
Rclk    clk_s    clk    {rsource}
Ren     en_s     en     {rsource}
Rrange  range_s  range  {rsource}
Rauto   auto_s   auto   {rsource}
Ratt    att_s    att    {rsource}
Rrel    rel_s    rel    {rsource}

* ------------------------------------------------ controller and its loads
Xdut    clk en auto range att rel sel_lo sel range_act rst vpwr 0 pura_ctl
Csel    sel        0  1.2p   $ 60 kOhm gates' 128 um2 of NMOS gate, their inverter and the detector's SEL
Csel_lo sel_lo     0  1.2p   $ 6 kOhm gates' 128 um2 of NMOS gate and their inverter
Cact    range_act  0  20f    $ host pin
Crst    rst        0  20f    $ detector reset switch

.tran 1n 270u 0 0.5u
.save v(sel) v(range_act) v(rst)

.control
run
rusage all
let low = 0.1*supply
let high = 0.9*supply

* 10 to 90% transitions into each output's load, each measured as one interval
meas tran sel_rise trig v(sel) val=$&low rise=1 targ v(sel) val=$&high rise=1
meas tran sel_fall trig v(sel) val=$&high fall=1 targ v(sel) val=$&low fall=1
meas tran act_rise trig v(range_act) val=$&low rise=1 targ v(range_act) val=$&high rise=1
meas tran act_fall trig v(range_act) val=$&high fall=1 targ v(range_act) val=$&low fall=1
meas tran rst_rise trig v(rst) val=$&low rise=1 targ v(rst) val=$&high rise=1
meas tran rst_fall trig v(rst) val=$&high fall=1 targ v(rst) val=$&low fall=1
let sel_rise_ns = 1e9*sel_rise
let sel_fall_ns = 1e9*sel_fall
let act_rise_ns = 1e9*act_rise
let act_fall_ns = 1e9*act_fall
let rst_rise_ns = 1e9*rst_rise
let rst_fall_ns = 1e9*rst_fall
print sel_rise_ns sel_fall_ns act_rise_ns act_fall_ns rst_rise_ns rst_fall_ns
.endc

.end
