library ("sky130_fd_sc_hd__ss_n40C_1v60") {
    delay_model : "table_lookup";
    leakage_power_unit : "1nW";
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.6000000000;
}
