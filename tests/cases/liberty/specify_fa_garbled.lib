/* The full adder arcs with the semicolon after one related_pin dropped */
library ("tavel_test_fa") {
    define(def_sim_opt,library,string);
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("tavel_test_fa") {
        area : 20.019200000;
        pin ("A") {
            capacitance : 0.0067290000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0060260000;
            direction : "input";
        }
        pin ("CIN") {
            capacitance : 0.0045230000;
            direction : "input";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B) | (A&CIN) | (B&CIN)";
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.0000985000, 0.0511985000, 0.1022985000", \
                        "0.2101985000, 0.2612985000, 0.3123985000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.1233581000, 0.1744618000, 0.2255655000", \
                        "0.3334692000, 0.3845729000, 0.4356766000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.1304217000, 0.1815254000, 0.2326291000", \
                        "0.3405328000, 0.3916365000, 0.4427402000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.1187342000, 0.1698379000, 0.2209416000", \
                        "0.3288453000, 0.3799490000, 0.4310527000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.1155408000, 0.1666445000, 0.2177482000", \
                        "0.3256519000, 0.3767556000, 0.4278593000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.1012763000, 0.1523800000, 0.2034837000", \
                        "0.3113874000, 0.3624911000, 0.4135948000");
                }
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "(A&B&CIN) | (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)";
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.1922174000, 0.2433211000, 0.2944248000", \
                        "0.4023285000, 0.4534322000, 0.5045359000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.2418306000, 0.2929343000, 0.3440380000", \
                        "0.4519417000, 0.5030454000, 0.5541491000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.2236851000, 0.2747888000, 0.3258925000", \
                        "0.4337962000, 0.4848999000, 0.5360036000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.2107529000, 0.2618566000, 0.3129603000", \
                        "0.4208640000, 0.4719677000, 0.5230714000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.2360922000, 0.2871959000, 0.3382996000", \
                        "0.4462033000, 0.4973070000, 0.5484107000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.1983447000, 0.2494484000, 0.3005521000", \
                        "0.4084558000, 0.4595595000, 0.5106632000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.2075318000, 0.2586355000, 0.3097392000", \
                        "0.4176429000, 0.4687466000, 0.5198503000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.2291635000, 0.2802672000, 0.3313709000", \
                        "0.4392746000, 0.4903783000, 0.5414820000");
                }
                related_pin : "B"
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.1798163000, 0.2309200000, 0.2820237000", \
                        "0.3899274000, 0.4410311000, 0.4921348000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.1847206000, 0.2358243000, 0.2869280000", \
                        "0.3948317000, 0.4459354000, 0.4970391000");
                }
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.1651387000, 0.2162424000, 0.2673461000", \
                        "0.3752498000, 0.4263535000, 0.4774572000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.1702914000, 0.2213951000, 0.2724988000", \
                        "0.3804025000, 0.4315062000, 0.4826099000");
                }
                related_pin : "CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("tavel_test_untimed") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("tavel_test_fallless") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.0412837000, 0.0923874000, 0.1434911000", \
                        "0.2513948000, 0.3024985000, 0.3536022000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
}
