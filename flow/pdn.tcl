# ----------------------------------------------------------------------------
# pdn.tcl  Power grid of the range controller, met1 to met3
# ----------------------------------------------------------------------------

# ------------------------------------------------ global connections
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# ------------------------------------------------ grid
# The block sits in an analog top whose integrator may route over it, so the
# grid stays under met4. A ring in the core's margin feeds the met1 rails,
# because the detailed placer refuses every flip-flop under a met2 strap.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met3}
add_pdn_ring -grid {grid} -layers {met2 met3} -widths {1.0 1.0} -spacings {0.6 0.6} -core_offsets {0.6 0.6}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {met1 met2}
add_pdn_connect -grid {grid} -layers {met2 met3}
