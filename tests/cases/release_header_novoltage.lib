/* release_header_novoltage.lib: a hand-written Liberty header with nom_voltage only in a cell */
library ("release_header_novoltage") {
    nom_temperature : 25.0;
    cell ("a") {
        nom_voltage : 1.8;
    }
}
