package kawa_pkg;

    // fine guard, codes
    // One constant for every corner, so it is sized at the smallest fine step
    // of any corner or crossing. Benches and the model read it from here.
    localparam int GUARD = 27;

    // acquisition gear, pointer steps a decision
    localparam int GEAR_STEPS = 4;

    // largest centred trim before cal_fail
    localparam int TRIM_LIMIT = GUARD - 2 - GEAR_STEPS;

endpackage
