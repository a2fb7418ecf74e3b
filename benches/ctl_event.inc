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

* 10 to 90% edges of the final netlist's output cells into 20 fF on the kit's
* transistors, from signoff sim signoff/pura.toml ctl_edges --corner tt, ss
* and ff with the deck and netlist of commit 17cbb1d. A supply under 1.2 V
* takes the ss figures, one over 1.45 V the ff figures, and the rest tt's.
.param ctl_corner   = {vdd < 1.2 ? 0 : vdd > 1.45 ? 2 : 1}
.param ctl_sel_rise = {ctl_corner == 0 ? 5.896n : ctl_corner == 1 ? 0.880n : 0.360n}
.param ctl_sel_fall = {ctl_corner == 0 ? 0.639n : ctl_corner == 1 ? 0.192n : 0.126n}
.param ctl_act_rise = {ctl_corner == 0 ? 5.896n : ctl_corner == 1 ? 0.880n : 0.360n}
.param ctl_act_fall = {ctl_corner == 0 ? 0.639n : ctl_corner == 1 ? 0.192n : 0.126n}
.param ctl_rst_rise = {ctl_corner == 0 ? 5.708n : ctl_corner == 1 ? 0.918n : 0.443n}
.param ctl_rst_fall = {ctl_corner == 0 ? 0.652n : ctl_corner == 1 ? 0.281n : 0.175n}

* ------------------------------------------------ model with the bench-only load
* LOAD reaches no pin of pura_ctl: while it is high, a clock edge loads the
* hold counter 16 edges short of the release (build/ctl/ctl_preload.vh).
.subckt pura_ctl_event_load CLK EN AUTO RANGE ATT REL LOAD SEL RANGE_ACT RST VPWR VGND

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
Anet    [clk_d en_d auto_d range_d att_d rel_d load_d]  [sel_d act_d rst_d]  ctl_netlist
.model ctl_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctl/ctl_cosim.vvp"]

* outputs, a unit ramp scaled by the supply
Asel    [sel_d]  [sel_u]  ctl_sel
Aact    [act_d]  [act_u]  ctl_act
Arst    [rst_d]  [rst_u]  ctl_rst
.model ctl_sel dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={ctl_sel_rise} t_fall={ctl_sel_fall}
.model ctl_act dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={ctl_act_rise} t_fall={ctl_act_fall}
.model ctl_rst dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={ctl_rst_rise} t_fall={ctl_rst_fall}
Bsel    SEL        VGND  V = V(sel_u)*V(VPWR, VGND)
Bact    RANGE_ACT  VGND  V = V(act_u)*V(VPWR, VGND)
Brst    RST        VGND  V = V(rst_u)*V(VPWR, VGND)

.ends pura_ctl_event_load

* ------------------------------------------------ model for the front end
.subckt pura_ctl_event CLK EN AUTO RANGE ATT REL SEL RANGE_ACT RST VPWR VGND
Xctl    CLK EN AUTO RANGE ATT REL VGND SEL RANGE_ACT RST VPWR VGND  pura_ctl_event_load
.ends pura_ctl_event
