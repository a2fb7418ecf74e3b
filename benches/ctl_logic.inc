* ----------------------------------------------------------------------------
* ctl_logic.inc  Controller as ngspice's own event-driven logic
* ----------------------------------------------------------------------------

* The flow's final netlist, cell by cell as XSPICE digital primitives,
* written by make ctl (pura/ctl_xspice.py). Unlike d_cosim, this model holds
* its outputs at a DC solution, so the benches that start from an operating
* point take the controller this way.
.include ../build/ctl/ctl_xspice.inc

* ngspice cuts trtol from 7 to 1 once XSPICE devices are present. The logic
* is static in these benches, so the analog steps keep the default with
* which the locked rows were judged before the controller was attached.
.options xtrtol=7
