/* release_header.lib: a hand-written Liberty header for tests/unit/release.test */
library ("release_header") {
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.9500000000;
    cell ("a") {
        area : 1;
    }
    nom_voltage : 9.0;
}
