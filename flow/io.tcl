# ----------------------------------------------------------------------------
# io.tcl  Pin placement of the range controller
# ----------------------------------------------------------------------------

# ------------------------------------------------ signal pins
# Every signal pin sits on the south edge, which faces the detector and the
# top's wiring channel, in the order of the channel's wires.
set_io_pin_constraint -region bottom:* -group -order \
    -pin_names {SEL_LO SEL_HI RST ATT REL EN AUTO RANGE CLK RANGE_ACT}
