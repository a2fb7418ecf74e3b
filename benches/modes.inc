* ----------------------------------------------------------------------------
* modes.inc  Front end with the controller simulated event-driven
* ----------------------------------------------------------------------------

* pura_event is pura with its controller, the flow's final netlist on the
* kit's cell models, run by Icarus through d_cosim. A test holds its blocks
* and nets equal to pura's. LOAD is the bench's own: it starts the hold
* counter near its end and reaches no pin of pura_ctl.
.include ctl_event.inc

.subckt pura_event VDD VSS VREF TIN OUT RANGE AUTO EN CLK RANGE_ACT LOAD
Xbias  VDD VSS IREF IDET EN                                       pura_bias
Xcore  VDD VSS VREF TIN AMP AMP SENSE SEL_LO SEL_HI IREF          pura_core
Xrout  SENSE OUT VSS                                              pura_rout
Xdet   VDD VSS VREF SENSE IDET EN SEL_HI RST ATT REL              pura_det
Xctl   CLK EN AUTO RANGE ATT REL SEL_LO SEL_HI RANGE_ACT RST VDD VSS LOAD  pura_ctl_event
.ends pura_event

* ------------------------------------------------ host pins
* CLK at 32.768 kHz with 20 ns edges, each pin through 1 kOhm
.param clock_period={1/32768}
Vclk    clk_src   0     pulse(0 {vdd} {clock_period/2} 20n 20n {clock_period/2-20n} {clock_period})
Rclk    clk_src   clk   1k
Cact    range_act 0     5f
