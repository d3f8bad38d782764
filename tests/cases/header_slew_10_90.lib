/* A Liberty library header written for chardrift's tests (tests/test_levels.py): the kit corner's
   units with 10/90 % slew thresholds instead of the kit's 20/80 %. No cells, no tables. */
library ("header_slew_10_90") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : 90.000000000;
}
