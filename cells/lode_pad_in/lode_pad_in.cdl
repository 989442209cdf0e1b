.SUBCKT lode_pad_in pad p2c iovdd iovss vdd vss

* primary clamps
Mggn1 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn2 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn3 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn4 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn5 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn6 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn7 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn8 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn9 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn10 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn11 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn12 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn13 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn14 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn15 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn16 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn17 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn18 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn19 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn20 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn21 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn22 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn23 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn24 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggp1 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp2 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp3 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp4 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp5 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp6 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp7 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp8 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp9 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp10 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp11 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp12 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp13 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp14 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp15 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp16 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp17 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp18 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp19 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp20 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp21 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp22 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp23 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mggp24 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1

* isolation and secondary clamps
Riso pad pad_int iovss rppd w=2u l=1.66u
Mcn1 pad_int iovss iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mcn2 pad_int iovss iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mcp1 pad_int iovdd iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mcp2 pad_int iovdd iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1

* schmitt trigger on iovdd
Mp1_1 mid_p pad_int iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mp1_2 mid_p pad_int iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mp2_1 sn pad_int mid_p iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mp2_2 sn pad_int mid_p iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mp3 iovss sn mid_p iovdd sg13_hv_pmos w=4u l=0.5u ng=1
Mn1_1 mid_n pad_int iovss iovss sg13_hv_nmos w=6.5u l=0.6u ng=1
Mn1_2 mid_n pad_int iovss iovss sg13_hv_nmos w=6.5u l=0.6u ng=1
Mn2_1 sn pad_int mid_n iovss sg13_hv_nmos w=6.5u l=0.6u ng=1
Mn2_2 sn pad_int mid_n iovss sg13_hv_nmos w=6.5u l=0.6u ng=1
Mn3 iovdd sn mid_n iovss sg13_hv_nmos w=6u l=0.6u ng=1

* buffer on iovdd
Mbp_1 rx sn iovdd iovdd sg13_hv_pmos w=6.5u l=0.5u ng=1
Mbp_2 rx sn iovdd iovdd sg13_hv_pmos w=6.5u l=0.5u ng=1
Mbn_1 rx sn iovss iovss sg13_hv_nmos w=6.5u l=0.6u ng=1
Mbn_2 rx sn iovss iovss sg13_hv_nmos w=6.5u l=0.6u ng=1

* level down to vdd
Mdhp_1 rx_n rx vdd vdd sg13_hv_pmos w=7.5u l=0.5u ng=1
Mdhp_2 rx_n rx vdd vdd sg13_hv_pmos w=7.5u l=0.5u ng=1
Mdhp_3 rx_n rx vdd vdd sg13_hv_pmos w=7.5u l=0.5u ng=1
Mdhp_4 rx_n rx vdd vdd sg13_hv_pmos w=7.5u l=0.5u ng=1
Mdhn rx_n rx vss iovss sg13_hv_nmos w=6u l=0.6u ng=1
Mdlp p2c rx_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
Mdln_1 p2c rx_n vss iovss sg13_lv_nmos w=2.7u l=0.13u ng=1
Mdln_2 p2c rx_n vss iovss sg13_lv_nmos w=2.7u l=0.13u ng=1

.ENDS
