/* release_header_garbled.lib: a hand-written Liberty header whose nom_voltage is no number */
library ("release_header_garbled") {
    nom_temperature : 25.0;
    nom_voltage : 1.8V;
    cell ("a") {
        area : 1;
    }
}
