library ("cases") {
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
            rise_capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") { values ("0.1, 0.2"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            capacitance : 0.0018;
        }
        pin ("D") {
            capacitance : 0.0017;
        }
        pin ("RESET_B") {
            capacitance : 0.0035;
        }
    }
}
