library (wire_load_names) {
  wire_load_selection (routing) {
    wire_load_from_area (0, 635, 0_1k);
    wire_load_from_area (635, 3175, 0_5k);
  }
}
