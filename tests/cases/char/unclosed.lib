/* A library whose cell group is not closed */
library (unclosed) {
  time_unit : "1ns";
  cell (inv) {
    area : 1;
