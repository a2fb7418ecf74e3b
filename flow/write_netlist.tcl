# ----------------------------------------------------------------------------
# write_netlist.tcl  Final netlist with supplies and physical cells
# ----------------------------------------------------------------------------

# The flow's 6_final.v leaves out physical-only cells, so the netlist for
# SPICE is written again from the final database with every cell kept.
read_db $::env(CTL_RUN)/6_final.odb
write_verilog -include_pwr_gnd $::env(CTL_OUT)/pura_ctl_power.v
