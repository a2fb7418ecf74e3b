PURA controller XSPICE model: switching at the RTL's clock edges
* ----------------------------------------------------------------------------
* ctl_xspice.sp  XSPICE model of pura_ctl driven through the host's pins
* ----------------------------------------------------------------------------

.include ../build/ctl/ctl_xspice.inc

* Rising edge k of CLK comes at (k + 0.5) periods.
.param period=30.517578u
.param edge=5n
.param rsource=1k
.csparam clock_period={period}
.csparam supply={vdd}

* ------------------------------------------------ zinc-air cell
Vcell   cell   0      {vdd}
Rcell   cell   vpwr   10

* ------------------------------------------------ host pins, each through 1 kOhm
* EN rises with CLK low before edge 2, so RST falls at edge 7. LOAD spans edge
* 10, so the release comes at edge 26. ATT falls between edges 32 and 33, so the
* attack comes at edge 34. LOAD spans edge 41 and REL, before edge 45, restarts
* the count at edge 47, so no release follows at edge 57. AUTO falls before
* edge 60; RANGE, rising before edge 62, gives SEL at once and moves the range
* register, with RST, at edge 64.
Vclk    clk_s    0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Ven     en_s     0  pwl(0 0  {2.25*period} 0  {2.25*period+edge} {vdd})
Vauto   auto_s   0  pwl(0 {vdd}  {60.2*period} {vdd}  {60.2*period+edge} 0)
Vrange  range_s  0  pwl(0 0  {62.2*period} 0  {62.2*period+edge} {vdd})
Vatt    att_s    0  pwl(0 0  {33.2*period} 0  {33.2*period+edge} {vdd}  {33.2*period+5u} {vdd}  {33.2*period+5u+edge} 0)
Vrel    rel_s    0  pwl(0 0  {45.2*period} 0  {45.2*period+edge} {vdd}  {45.2*period+5u} {vdd}  {45.2*period+5u+edge} 0)
Vload   load_s   0  pwl(0 0  {9.75*period} 0  {9.75*period+edge} {vdd}  {10.75*period} {vdd}  {10.75*period+edge} 0
+                           {40.75*period} 0  {40.75*period+edge} {vdd}  {41.75*period} {vdd}  {41.75*period+edge} 0)
Rclk    clk_s    clk    {rsource}
Ren     en_s     en     {rsource}
Rauto   auto_s   auto   {rsource}
Rrange  range_s  range  {rsource}
Ratt    att_s    att    {rsource}
Rrel    rel_s    rel    {rsource}
Rload   load_s   load   {rsource}
Cload   load     0      2f    $ a gate input, as the other pins

* ------------------------------------------------ controller and its loads
Xdut    clk en auto range att rel load sel_lo sel range_act rst vpwr 0 pura_ctl_xspice_load
Csel    sel        0  20f    $ range drivers and detector switch inputs
Csel_lo sel_lo     0  20f    $ range drivers
Cact    range_act  0  20f    $ host pin
Crst    rst        0  20f    $ detector reset switch

* ------------------------------------------------ manual high range at DC
* Enabled in manual mode with RANGE high, so SEL_HI and RANGE_ACT sit at the
* supply and SEL_LO at ground in the operating point.
Vdc_hi  dc_hi_s  0  {vdd}
Rdc_clk dc_clk   0        {rsource}
Rdc_en  dc_hi_s  dc_en    {rsource}
Rdc_au  dc_auto  0        {rsource}
Rdc_rg  dc_hi_s  dc_range {rsource}
Rdc_att dc_att   0        {rsource}
Rdc_rel dc_rel   0        {rsource}
Xdc     dc_clk dc_en dc_auto dc_range dc_att dc_rel dc_sel_lo dc_sel dc_act dc_rst vpwr 0 pura_ctl
Cdc_sel dc_sel     0  20f    $ range drivers and detector switch inputs
Cdc_lo  dc_sel_lo  0  20f    $ range drivers
Cdc_act dc_act     0  20f    $ host pin
Cdc_rst dc_rst     0  20f    $ detector reset switch

.tran 10n {70*period} 0 1u
.save v(sel) v(range_act) v(rst) v(dc_sel_lo) v(dc_sel) v(dc_act)

.control
* operating point, each output within 1 mV of its rail
op
let dc_failures = 0
let dc_sel_lo = v(dc_sel_lo)
let dc_sel_hi = v(dc_sel)
let dc_range_act = v(dc_act)
print dc_sel_lo dc_sel_hi dc_range_act
if abs(dc_sel_lo) > 1m
  let dc_failures = dc_failures + 1
  echo "FAIL: SEL_LO at $&dc_sel_lo V in the operating point, not 0"
end
if abs(dc_sel_hi - supply) > 1m
  let dc_failures = dc_failures + 1
  echo "FAIL: SEL_HI at $&dc_sel_hi V in the operating point, not the supply"
end
if abs(dc_range_act - supply) > 1m
  let dc_failures = dc_failures + 1
  echo "FAIL: RANGE_ACT at $&dc_range_act V in the operating point, not the supply"
end
set dc_failed = "$&dc_failures"

run
rusage all
let half = supply/2
let tol = 100n
let cycle = clock_period

* each switch against the edge at which the RTL makes it
meas tran rst_off1 when v(rst)=$&half fall=1 td=1u
meas tran sel_on1 when v(sel)=$&half rise=1 td=1u
meas tran rst_on1 when v(rst)=$&half rise=1 td=1u
meas tran rst_off2 when v(rst)=$&half fall=2 td=1u
meas tran sel_off1 when v(sel)=$&half fall=1 td=1u
meas tran rst_on2 when v(rst)=$&half rise=2 td=1u
meas tran rst_off3 when v(rst)=$&half fall=3 td=1u
meas tran sel_on2 when v(sel)=$&half rise=2 td=1u
meas tran rst_on3 when v(rst)=$&half rise=3 td=1u
meas tran act_on1 when v(range_act)=$&half rise=1 td=1u

let failures = $dc_failed
let found = vector(10)
let wanted = vector(10)
let found[0] = rst_off1
let wanted[0] = 7.5*cycle
let found[1] = sel_on1
let wanted[1] = 26.5*cycle
let found[2] = rst_on1
let wanted[2] = 26.5*cycle
let found[3] = rst_off2
let wanted[3] = 30.5*cycle
let found[4] = sel_off1
let wanted[4] = 34.5*cycle
let found[5] = rst_on2
let wanted[5] = 34.5*cycle
let found[6] = rst_off3
let wanted[6] = 38.5*cycle
let found[7] = sel_on2
let wanted[7] = 62.2*cycle
let found[8] = rst_on3
let wanted[8] = 64.5*cycle
let found[9] = act_on1
let wanted[9] = 26.5*cycle
let index = 0
while index < 10
  let late = found[index] - wanted[index]
  if late < 0
    let failures = failures + 1
    echo "FAIL: switch $&index came $&late s before its edge"
  end
  if late > tol
    let failures = failures + 1
    echo "FAIL: switch $&index came $&late s after its edge"
  end
  let index = index + 1
end
print failures
.endc

.end
