/* Damaged: as dyn_d3l_ok.lib, but the GJ -> G arc turned round (combinational_fall,
   with fall tables): the model's GJ only evaluates (G rises); GJ falling never switches G.
   Hand-written for tests/test_liberty_dynamic.py; 2x2 tables, values made up (only the structure is checked). */
library ("dyn_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    leakage_power_unit : "1nW";
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    power_lut_template ("pow_2_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("exs_hd__case_d3l_1") {
        area : 10.0;
        dont_use : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("GI") {
            direction : "input";
            clock : "false";
            capacitance : 0.0020000;
        }
        pin ("PI") {
            direction : "input";
            clock : "false";
            capacitance : 0.0020000;
        }
        pin ("GJ") {
            direction : "input";
            clock : "false";
            capacitance : 0.0020000;
        }
        pin ("PJ") {
            direction : "input";
            clock : "false";
            capacitance : 0.0020000;
        }
        pin ("G") {
            direction : "output";
            state_function : "IG";
            max_capacitance : 0.0500000;
            internal_power () {
                related_pin : "GI";
                rise_power ("pow_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0010000, 0.0020000", \
                           "0.0012000, 0.0022000");
                }
            }
            internal_power () {
                related_pin : "GI";
                fall_power ("pow_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0010000, 0.0020000", \
                           "0.0012000, 0.0022000");
                }
            }
            internal_power () {
                related_pin : "PI";
                rise_power ("pow_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0010000, 0.0020000", \
                           "0.0012000, 0.0022000");
                }
            }
            internal_power () {
                related_pin : "PI";
                fall_power ("pow_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0010000, 0.0020000", \
                           "0.0012000, 0.0022000");
                }
            }
            internal_power () {
                related_pin : "GJ";
                fall_power ("pow_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0010000, 0.0020000", \
                           "0.0012000, 0.0022000");
                }
            }
            timing () {
                related_pin : "GI";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0500000, 0.3000000", \
                           "0.1000000, 0.3500000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0300000, 0.4000000", \
                           "0.0600000, 0.4200000");
                }
            }
            timing () {
                related_pin : "GI";
                timing_sense : "positive_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0500000, 0.3000000", \
                           "0.1000000, 0.3500000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0300000, 0.4000000", \
                           "0.0600000, 0.4200000");
                }
            }
            timing () {
                related_pin : "PI";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0500000, 0.3000000", \
                           "0.1000000, 0.3500000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0300000, 0.4000000", \
                           "0.0600000, 0.4200000");
                }
            }
            timing () {
                related_pin : "PI";
                timing_sense : "positive_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0500000, 0.3000000", \
                           "0.1000000, 0.3500000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0300000, 0.4000000", \
                           "0.0600000, 0.4200000");
                }
            }
            timing () {
                related_pin : "GJ";
                timing_sense : "positive_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0500000, 0.3000000", \
                           "0.1000000, 0.3500000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0300000, 0.4000000", \
                           "0.0600000, 0.4200000");
                }
            }
        }
        pin ("P") {
            direction : "output";
            state_function : "IP";
            max_capacitance : 0.0500000;
            internal_power () {
                related_pin : "PI";
                rise_power ("pow_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0010000, 0.0020000", \
                           "0.0012000, 0.0022000");
                }
            }
            internal_power () {
                related_pin : "PI";
                fall_power ("pow_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0010000, 0.0020000", \
                           "0.0012000, 0.0022000");
                }
            }
            internal_power () {
                related_pin : "PJ";
                rise_power ("pow_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0010000, 0.0020000", \
                           "0.0012000, 0.0022000");
                }
            }
            timing () {
                related_pin : "PI";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0500000, 0.3000000", \
                           "0.1000000, 0.3500000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0300000, 0.4000000", \
                           "0.0600000, 0.4200000");
                }
            }
            timing () {
                related_pin : "PI";
                timing_sense : "positive_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0500000, 0.3000000", \
                           "0.1000000, 0.3500000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0300000, 0.4000000", \
                           "0.0600000, 0.4200000");
                }
            }
            timing () {
                related_pin : "PJ";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0500000, 0.3000000", \
                           "0.1000000, 0.3500000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0500000");
                    values("0.0300000, 0.4000000", \
                           "0.0600000, 0.4200000");
                }
            }
        }
        pin ("IG") {
            direction : "internal";
            internal_node : "IG";
        }
        pin ("IP") {
            direction : "internal";
            internal_node : "IP";
        }
        statetable ("GI PI GJ PJ", "IG IP") {
            table : "L L L L : - - : L L,L L L H : - - : L L,L L H L : - - : L L,L H L L : - - : N N,L H L H : - - : L H,L H H L : - - : H L,H L L L : - - : H L,H L L H : - - : H L,H L H L : - - : H L";
        }
    }
}
