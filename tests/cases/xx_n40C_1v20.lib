/* A small Liberty header written for Ensora's tests: corner xx_n40C_1v20 */
library ("sky130_fd_sc_hd__xx_n40C_1v20") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("KAPWR", 1.2000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.2000000000);
    default_operating_conditions : "xx_n40C_1v20";
    operating_conditions ("xx_n40C_1v20") {
        voltage : 1.2000000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.2000000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
    }
}
