/* Hand-written test input for tests/test_compare.py: "ours" at tt_025C_1v80. Not a real cell. */
library ("exs_hd__tt_025C_1v80") {
    cell ("exs_hd__xor2_1") {
        leakage_power () {
            value : 0.0040000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0060000;
            when : "A&B";
        }
        area : 12.5120000;
        cell_leakage_power : 0.0050000;
        pin ("A") {
            capacitance : 0.0050000;
            direction : "input";
            fall_capacitance : 0.0048000;
            rise_capacitance : 0.0052000;
        }
        pin ("B") {
            capacitance : 0.0040000;
            direction : "input";
            fall_capacitance : 0.0039000;
            rise_capacitance : 0.0041000;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0105000");
                    values("0.0100000, 0.0100000", \
                        "0.0100000, 0.0100000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0105000");
                    values("0.0200000, 0.0300000", \
                        "0.0200000, 0.0300000");
                }
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0105000");
                    values("0.0800000, 0.0800000", \
                        "0.0800000, 0.0800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0105000");
                    values("0.1000000, 0.2000000", \
                        "0.1600000, 0.3000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0105000");
                    values("0.0500000, 0.0500000", \
                        "0.0500000, 0.0500000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0105000");
                    values("0.0600000, 0.0600000", \
                        "0.0600000, 0.0600000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0105000");
                    values("0.1000000, 0.1000000", \
                        "0.1000000, 0.1000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0105000");
                    values("0.1000000, 0.1000000", \
                        "0.1000000, 0.1000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0105000");
                    values("0.0500000, 0.0500000", \
                        "0.0500000, 0.0500000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0105000");
                    values("0.0500000, 0.0500000", \
                        "0.0500000, 0.0500000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
            }
        }
    }
}
