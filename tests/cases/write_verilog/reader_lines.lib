/* one
   two */
library (probe) {
  values ("0.1, \
    0.2", \
    "0.3");
  time_unit : "1ns"
}
