* ----------------------------------------------------------------------------
* ctl_event.inc  Event-driven model of pura_ctl through d_cosim
* ----------------------------------------------------------------------------

* The flow's final netlist runs in Icarus on the kit's functional cell models
* (build/ctl/ctl_cosim.vvp, made by make ctl). Each input switches at half
* of VPWR, and each output follows VPWR with the edges of its output cell.

* ------------------------------------------------ pin capacitance and edges
* Each input's capacitance comes from the kit's Liberty and the routed wire
* of the same run (make ctl).
.include ../build/ctl/ctl_pins.inc

* 10 to 90% edges of the final netlist's output cells on the kit's
* transistors, each into its load (about 1.2 pF of range gates on each
* select, 20 fF on RANGE_ACT and RST), from signoff sim signoff/pura.toml
* ctl_edges --corner tt, ss and ff on commit fa82335. A supply under 1.2 V takes
* the ss figures, one over 1.45 V the ff figures, and the rest the tt figures.
.param ctl_corner   = {vdd < 1.2 ? 0 : vdd > 1.45 ? 2 : 1}
.param ctl_sel_rise = {ctl_corner == 0 ? 323.0n : ctl_corner == 1 ? 46.78n : 18.83n}
.param ctl_sel_fall = {ctl_corner == 0 ? 13.06n : ctl_corner == 1 ? 6.184n : 3.844n}
.param ctl_act_rise = {ctl_corner == 0 ? 5.949n : ctl_corner == 1 ? 0.870n : 0.364n}
.param ctl_act_fall = {ctl_corner == 0 ? 0.428n : ctl_corner == 1 ? 0.141n : 0.084n}
.param ctl_rst_rise = {ctl_corner == 0 ? 5.708n : ctl_corner == 1 ? 0.915n : 0.443n}
.param ctl_rst_fall = {ctl_corner == 0 ? 0.644n : ctl_corner == 1 ? 0.280n : 0.175n}

* ------------------------------------------------ model with the bench-only load
* LOAD reaches no pin of pura_ctl: while it is high, a clock edge loads the
* hold counter 16 edges short of the release (build/ctl/ctl_preload.vh).
.subckt pura_ctl_event_load CLK EN AUTO RANGE ATT REL LOAD SEL_LO SEL_HI RANGE_ACT RST VPWR VGND

* pins
Cclk    CLK     VGND  {ctl_c_clk}
Cen     EN      VGND  {ctl_c_en}
Cauto   AUTO    VGND  {ctl_c_auto}
Crange  RANGE   VGND  {ctl_c_range}
Catt    ATT     VGND  {ctl_c_att}
Crel    REL     VGND  {ctl_c_rel}
Bhalf   half    VGND  V = 0.5*V(VPWR, VGND)
Apins   [%vd(CLK half) %vd(EN half) %vd(AUTO half) %vd(RANGE half) %vd(ATT half) %vd(REL half) %vd(LOAD half)]
+       [clk_d en_d auto_d range_d att_d rel_d load_d]  ctl_pin
.model ctl_pin adc_bridge in_low=0 in_high=0 rise_delay=1e-10 fall_delay=1e-10

* netlist
Anet    [clk_d en_d auto_d range_d att_d rel_d load_d]  [lo_d sel_d act_d rst_d]  ctl_netlist
.model ctl_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctl/ctl_cosim.vvp"]

* outputs, a unit ramp scaled by the supply
Alo     [lo_d]   [lo_u]   ctl_sel
Asel    [sel_d]  [sel_u]  ctl_sel
Aact    [act_d]  [act_u]  ctl_act
Arst    [rst_d]  [rst_u]  ctl_rst
.model ctl_sel dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={ctl_sel_rise} t_fall={ctl_sel_fall}
.model ctl_act dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={ctl_act_rise} t_fall={ctl_act_fall}
.model ctl_rst dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={ctl_rst_rise} t_fall={ctl_rst_fall}
Blo     SEL_LO     VGND  V = V(lo_u)*V(VPWR, VGND)
Bsel    SEL_HI     VGND  V = V(sel_u)*V(VPWR, VGND)
Bact    RANGE_ACT  VGND  V = V(act_u)*V(VPWR, VGND)
Brst    RST        VGND  V = V(rst_u)*V(VPWR, VGND)

.ends pura_ctl_event_load

* ------------------------------------------------ model for the front end
* The front end's decks take this model as pura_ctl. LOAD is the global
* node ctl_load, which every deck that includes this file drives, low
* except where a bench starts the hold counter near its end.
.global ctl_load

.subckt pura_ctl CLK EN AUTO RANGE ATT REL SEL_LO SEL_HI RANGE_ACT RST VPWR VGND
Xctl    CLK EN AUTO RANGE ATT REL ctl_load SEL_LO SEL_HI RANGE_ACT RST VPWR VGND  pura_ctl_event_load
.ends pura_ctl
