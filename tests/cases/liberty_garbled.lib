library ("liberty_garbled") {
    time_unit : "1ns";
    cell ("broken") {
        area : 2.5;
        pin ("A") {
            direction : "input";
            capacitance = 0.002;
        }
    }
}
