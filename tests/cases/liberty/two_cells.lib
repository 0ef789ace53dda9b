/* Two small cells in the kit's Liberty format */
library ("tavel_test_two_cells") {
    define(def_sim_opt,library,string);
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top;
    nom_voltage : 1.8000000000;
    // Index placeholders only
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("tavel_test_inv") {
        area : 3.7536000000;
        cell_footprint : "inv";
        pin ("A") {
            capacitance : 0.0023550000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.0301000000, 0.0702000000, 0.5103000000", \
                        "0.2104000000, 0.2905000000, 0.8806000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("tavel_test_buf") {
        area : 3.7536000000; /* same site count as the inverter */
        pin ("A") {
            capacitance : 0.0017100000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("scalar") {
                    values("0.0000000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0011000000, 0.0022000000, 0.0033000000");
                }
                related_pin : "A";
            }
        }
    }
}
