/* Hand-written test input for tests/test_compare.py: a stand-in "kit" Liberty. Not the kit's data. */
library ("kit_tt_025C_1v80") {
    cell ("sky130_fd_sc_hd__xor2_1") {
        leakage_power () {
            value : 0.0020000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0060000;
            when : "A&B";
        }
        area : 8.7584000;
        cell_leakage_power : 0.0025000;
        pin ("A") {
            capacitance : 0.0040000;
            direction : "input";
            fall_capacitance : 0.0039000;
            rise_capacitance : 0.0041000;
        }
        pin ("B") {
            capacitance : 0.0050000;
            direction : "input";
            fall_capacitance : 0.0049000;
            rise_capacitance : 0.0051000;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            internal_power () {
                fall_power ("scalar") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0005000, 0.0050000, 0.0500000");
                    values("-0.0050000, -0.0050000, -0.0050000", \
                        "-0.0050000, -0.0050000, -0.0050000", \
                        "-0.0050000, -0.0050000, -0.0050000");
                }
                related_pin : "A";
                rise_power ("scalar") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0005000, 0.0050000, 0.0500000");
                    values("0.0200000, 0.0200000, 0.0200000", \
                        "0.0200000, 0.0200000, 0.0200000", \
                        "0.0200000, 0.0200000, 0.0200000");
                }
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0005000, 0.0050000, 0.0500000");
                    values("0.1000000, 0.1000000, 0.1000000", \
                        "0.1000000, 0.1000000, 0.1000000", \
                        "0.1000000, 0.1000000, 0.1000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0005000, 0.0050000, 0.0500000");
                    values("0.0500000, 0.0600000, 0.0700000", \
                        "0.1000000, 0.1500000, 0.4000000", \
                        "0.5000000, 0.6000000, 0.9000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0005000, 0.0050000, 0.0500000");
                    values("0.0500000, 0.0500000, 0.0500000", \
                        "0.0500000, 0.0500000, 0.0500000", \
                        "0.0500000, 0.0500000, 0.0500000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0005000, 0.0050000, 0.0500000");
                    values("0.0400000, 0.0400000, 0.0400000", \
                        "0.0400000, 0.0400000, 0.0400000", \
                        "0.0400000, 0.0400000, 0.0400000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
