library ("cases") {
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        pin ("A") { direction : "input"; }
        pin ("X") { direction : "output"; function : "(A)"; }
    }
    cell ("sky130_fd_sc_hd__a21oi_1") {
        pin ("A1") { direction : "input"; }
        pin ("A2") { direction : "input"; }
        pin ("B1") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A1&!B1) | (!A2&!B1)"; }
    }
    cell ("sky130_fd_sc_hd__ha_1") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("COUT") { direction : "output"; function : "(A&B)"; }
        pin ("SUM") { direction : "output"; function : "(A&!B) | (!A&B)"; }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") { direction : "output"; function : "1"; }
        pin ("LO") { direction : "output"; function : "0"; }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
        pin ("RESET_B") { direction : "input"; }
    }
    cell ("sky130_fd_sc_hd__dfstp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
        }
        pin ("CLK") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
        pin ("SET_B") { direction : "input"; }
    }
}
