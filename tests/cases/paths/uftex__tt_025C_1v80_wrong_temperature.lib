library ("uftex__tt_025C_1v80") {
    /* nom_temperature : 125 ; inside a comment is not read */
    nom_process : 1.0000000000;
    nom_temperature : 125.0000000000;
    nom_voltage : 1.8000000000;
    cell ("uftex__inv_svt") {
        nom_temperature : 125;
    }
}
