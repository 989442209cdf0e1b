.SUBCKT lode_pad_in pad p2c iovdd iovss vdd vss

* primary clamps
XMggn1 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn2 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn3 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn4 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn5 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn6 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn7 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn8 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn9 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn10 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn11 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn12 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn13 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn14 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn15 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn16 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn17 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn18 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn19 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn20 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn21 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn22 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn23 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggn24 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
XMggp1 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp2 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp3 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp4 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp5 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp6 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp7 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp8 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp9 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp10 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp11 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp12 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp13 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp14 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp15 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp16 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp17 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp18 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp19 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp20 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp21 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp22 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp23 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
XMggp24 pad iovdd iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1

* isolation and secondary clamps
XRiso pad pad_int iovss rppd w=2u l=1.66u
XMcn1 pad_int iovss iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
XMcn2 pad_int iovss iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
XMcp1 pad_int iovdd iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
XMcp2 pad_int iovdd iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1

* schmitt trigger on iovdd
XMp1 mid_p pad_int iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XMp2 sn pad_int mid_p iovdd sg13_hv_pmos w=4u l=0.5u ng=1
XMp3 iovss sn mid_p iovdd sg13_hv_pmos w=1.5u l=0.5u ng=1
XMn1 mid_n pad_int iovss iovss sg13_hv_nmos w=2u l=0.6u ng=1
XMn2 sn pad_int mid_n iovss sg13_hv_nmos w=2u l=0.6u ng=1
XMn3 iovdd sn mid_n iovss sg13_hv_nmos w=0.8u l=0.6u ng=1

* buffer on iovdd
XMbp rx sn iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XMbn rx sn iovss iovss sg13_hv_nmos w=2u l=0.6u ng=1

* level down to vdd
XMdhp rx_n rx vdd vdd sg13_hv_pmos w=6u l=0.5u ng=1
XMdhn rx_n rx vss iovss sg13_hv_nmos w=1u l=0.6u ng=1
XMdlp p2c rx_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMdln p2c rx_n vss iovss sg13_lv_nmos w=1u l=0.13u ng=1

.ENDS
