library ("ideal_lib") {
    time_unit : "1ns";
    leakage_power_unit : "1pW";
    cell ("ideal_inv") {
        leakage_power () {
            value : 2.5000000000;
            when : "A";
        }
        leakage_power () {
            value : 1.5000000000;
            when : "!A";
        }
        cell_leakage_power : 2.0000000000;
    }
    cell ("ideal_inv_twice") {
        leakage_power () {
            value : 1.0000000000;
            when : "A";
        }
        leakage_power () {
            value : 2.0000000000;
            when : "A";
        }
    }
    cell ("ideal_nand2") {
        leakage_power () {
            value : 7.0000000000;
            when : "!A&B";
        }
        leakage_power () {
            when : "A&B";
        }
    }
}
