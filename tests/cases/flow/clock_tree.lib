library ("clock_tree_case") {
    capacitive_load_unit(1.0000000000, "ff");
    cell ("sky130_fd_sc_hd__and3_1") {
        pin ("A") {
            capacitance : 1.0;
            direction : "input";
        }
        pin ("B") {
            capacitance : 2.0;
            direction : "input";
        }
        pin ("C") {
            capacitance : 2.0;
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_16") {
        pin ("A") {
            capacitance : 5.0;
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_4") {
        pin ("A") {
            capacitance : 2.0;
        }
    }
    cell ("sky130_fd_sc_hd__clkinvlp_4") {
        pin ("A") {
            capacitance : 2.0;
        }
    }
    cell ("sky130_fd_sc_hd__nor4_1") {
        pin ("A") {
            capacitance : 2.0;
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_2") {
        pin ("CLK") {
            capacitance : 2.0;
        }
        pin ("D") {
            capacitance : 1.5;
        }
    }
}
