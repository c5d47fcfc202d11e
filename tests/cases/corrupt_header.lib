/* A small Liberty header written for Ensora's tests: corner tt_025C_1v80 */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("VGND", 0.0 ;;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
    }
}
