library (tiny_typ) {
  time_unit : "1ps";
  cell (tiny_buffer) {
    area : 2.5;
    pin (A) {
      direction input;
      capacitance : 0.0015;
    }
  }
}
