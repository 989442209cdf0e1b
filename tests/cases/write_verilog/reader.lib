/* header */ library (probe) {
  time_unit : "1ns" ;
  area: 14400;
  capacitive_load_unit (1,pf);
  cell ("a b") { /* inside */
    values ("0.1, 0.2", \
      "0.3, \
       0.4");
    leakage_power () { when : "!pad&en"; value : 2; }
  }
}
