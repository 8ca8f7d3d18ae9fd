/* Two cells in the Liberty layout of the kit's libraries, with made-up small tables */
library ("test_library") {
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "D";
                cell_rise ("del_1_2_2") {
                    values("0.0100000000, 0.0200000000", \
                           "0.0300000000, 0.0400000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.0230505800");
                    index_2("0.0005000000, 0.0013104490");
                    values("0.2652426000, 0.2704631000", \
                           "0.2814136000, 0.3040849000");
                }
                fall_transition ("del_1_2_2") {
                    values("0.0170130000, 0.0209158000", \
                           "0.0305161000, 0.0532956000");
                }
                cell_rise ("del_1_2_2") {
                    values("0.2692208000, 0.2759120000", \
                           "0.2912889000, 0.3279992000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_2") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                cell_rise ("del_1_2_2") {
                    values("0.1000000000, 0.2000000000", \
                           "0.3000000000, 0.4000000000");
                }
            }
        }
    }
}
