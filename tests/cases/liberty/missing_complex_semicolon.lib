library ("tavel_test_missing_complex_semicolon") {
    delay_model : "table_lookup";
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("VPWR", 1.8000000000)
    voltage_map("VGND", 0.0000000000);
}
