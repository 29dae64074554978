/* the groups and attributes that the port check reads, from sky130_fd_sc_hd */
library ("cells") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.02");
                    values ("0.3, 0.4", \
                            "0.5, 0.6");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__clkdlybuf4s15_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__and2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
    cell ("sky130_fd_sc_hd__diode_2") {
        pin ("DIODE") {
            direction : "input";
        }
    }
}
