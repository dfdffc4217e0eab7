library ("sky130_fd_sc_hd__ff_100C_1v95") {
    delay_model : "table_lookup";
    leakage_power_unit : "1nW";
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 1.9500000000;
}
