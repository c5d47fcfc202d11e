/* A two-arc Liberty for tests/test_check.py, written for this project (numbers made up). */
library ("two_arcs") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    cell ("cellA") {
        cell_leakage_power : 0.0000500000;
        leakage_power () {
            when : "A";
            value : 0.0000600000;
        }
        leakage_power () {
            when : "!A";
            value : 0.0000400000;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
            rise_capacitance : 0.0014;
            fall_capacitance : 0.0016;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("t2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.0, 2.0", "3.0, 4.0");
                }
                cell_fall ("t2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("5.0, 6.0", "7.0, 8.0");
                }
            }
        }
    }
}
