library ("broken") {
    time_unit : "1ns";
    cell ("x") {
        area : 1.0;
        pin ("A") {
            direction : input;
        
    }
}
