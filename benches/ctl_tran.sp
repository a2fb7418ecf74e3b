PURA controller on transistors: synchronisers, attack and the count's end
* ----------------------------------------------------------------------------
* ctl_tran.sp  Final netlist of pura_ctl alone on the kit's transistors
* ----------------------------------------------------------------------------

* The flow's final netlist on the kit's cells, and the bench-only switches
* that load its hold counter, both written by make ctl
.include ../build/ctl/pura_ctl.spice
.include ../build/ctl/ctl_preload.inc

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
* EN rises with CLK low before edge 1, so RST falls at edge 6 (EN's
* synchroniser). RANGE rises before edge 8: SEL follows at once, and the range
* register with RST at edge 10 (RANGE's). AUTO rises before edge 15 and
* leaves the range alone (AUTO's). ATT, before edge 18, attacks at edge 19
* (the capture and its synchroniser). LOAD spans edge 25; REL before edge 30
* restarts the count at edge 32, so edge 41 releases nothing (REL's). LOAD
* spans edge 34, and the count's last cycles release at edge 50.
Vclk    clk_s    0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Ven     en_s     0  pwl(0 0  {1.25*period} 0  {1.25*period+edge} {vdd})
Vrange  range_s  0  pwl(0 0  {8.2*period} 0  {8.2*period+edge} {vdd})
Vauto   auto_s   0  pwl(0 0  {15.2*period} 0  {15.2*period+edge} {vdd})
Vatt    att_s    0  pwl(0 0  {18.2*period} 0  {18.2*period+edge} {vdd}  {18.2*period+5u} {vdd}  {18.2*period+5u+edge} 0)
Vrel    rel_s    0  pwl(0 0  {30.2*period} 0  {30.2*period+edge} {vdd}  {30.2*period+5u} {vdd}  {30.2*period+5u+edge} 0)
Vload   load_s   0  pwl(0 0  {25.2*period} 0  {25.2*period+edge} {vdd}  {25.8*period} {vdd}  {25.8*period+edge} 0
+                           {34.2*period} 0  {34.2*period+edge} {vdd}  {34.8*period} {vdd}  {34.8*period+edge} 0)
Rclk    clk_s    clk    {rsource}
Ren     en_s     en     {rsource}
Rrange  range_s  range  {rsource}
Rauto   auto_s   auto   {rsource}
Ratt    att_s    att    {rsource}
Rrel    rel_s    rel    {rsource}
Rload   load_s   load   {rsource}

* ------------------------------------------------ controller and its loads
Xdut    clk en auto range att rel sel range_act rst vpwr 0 pura_ctl
Csel    sel        0  20f    $ range drivers and detector switch inputs
Cact    range_act  0  20f    $ host pin
Crst    rst        0  20f    $ detector reset switch

.tran 10n {56*period} 0 2u
.save v(sel) v(range_act) v(rst) i(vcell)

.control
run
rusage all
let half = supply/2
let cycle = clock_period

* each switch against the edge at which the RTL makes it
meas tran rst_off1 when v(rst)=$&half fall=1 td=1u
meas tran sel_on1 when v(sel)=$&half rise=1 td=1u
meas tran act_on1 when v(range_act)=$&half rise=1 td=1u
meas tran rst_on1 when v(rst)=$&half rise=1 td=1u
meas tran rst_off2 when v(rst)=$&half fall=2 td=1u
meas tran sel_off1 when v(sel)=$&half fall=1 td=1u
meas tran act_off1 when v(range_act)=$&half fall=1 td=1u
meas tran rst_on2 when v(rst)=$&half rise=2 td=1u
meas tran rst_off3 when v(rst)=$&half fall=3 td=1u
meas tran sel_on2 when v(sel)=$&half rise=2 td=1u
meas tran act_on2 when v(range_act)=$&half rise=2 td=1u
meas tran rst_on3 when v(rst)=$&half rise=3 td=1u
meas tran rst_off4 when v(rst)=$&half fall=4 td=1u

let found = vector(13)
let wanted = vector(13)
let found[0] = rst_off1
let wanted[0] = 6.5*cycle
let found[1] = sel_on1
let wanted[1] = 8.2*cycle
let found[2] = act_on1
let wanted[2] = 8.2*cycle
let found[3] = rst_on1
let wanted[3] = 10.5*cycle
let found[4] = rst_off2
let wanted[4] = 14.5*cycle
let found[5] = sel_off1
let wanted[5] = 19.5*cycle
let found[6] = act_off1
let wanted[6] = 19.5*cycle
let found[7] = rst_on2
let wanted[7] = 19.5*cycle
let found[8] = rst_off3
let wanted[8] = 23.5*cycle
let found[9] = sel_on2
let wanted[9] = 50.5*cycle
let found[10] = act_on2
let wanted[10] = 50.5*cycle
let found[11] = rst_on3
let wanted[11] = 50.5*cycle
let found[12] = rst_off4
let wanted[12] = 54.5*cycle

* each within 100 ns after its edge, which no cell delay at ss comes near
let failures = 0
let index = 0
while index < 13
  let late = found[index] - wanted[index]
  if late < 0
    let failures = failures + 1
    echo "FAIL: switch $&index came $&late s before its edge"
  end
  if late > 100n
    let failures = failures + 1
    echo "FAIL: switch $&index came $&late s after its edge"
  end
  let index = index + 1
end

* AUTO rising must leave SEL high until the attack
let auto_from = 15*cycle
let auto_to = 19.4*cycle
meas tran sel_low_auto min v(sel) from=$&auto_from to=$&auto_to
if sel_low_auto < 0.9*supply
  let failures = failures + 1
  echo "FAIL: SEL dipped to $&sel_low_auto V when AUTO rose"
end
print failures

* supply current while the hold counter counts, edges 35 to 49
let count_from = 35*cycle
let count_to = 49*cycle
meas tran icell avg i(vcell) from=$&count_from to=$&count_to
let idd_na = -1e9*icell
print idd_na
.endc

.end
