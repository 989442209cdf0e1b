.SUBCKT probe_in p2c_n pad iovss en
+ vdd p2c iovdd vss
* stand-in devices
Rin pad p2c rppd w=2u l=1.66u
Rn pad p2c_n rppd w=2u l=1.66u
.ENDS
