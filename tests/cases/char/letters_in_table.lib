/* A library with a word in a table */
library (letters) {
  cell (inv) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_5x5) {
          values ("1, 2", "3, fast");
        }
      }
    }
  }
}
