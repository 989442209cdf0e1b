.SUBCKT lode_pad_bidir pad c2p c2p_en pu_en pd_en p2c iovdd iovss vdd vss

* each device is listed finger by finger as cells/lode_pad_bidir/lode_pad_bidir.tcl
* draws it, since the kit's KLayout LVS compares devices without merging
* parallel ones

* output devices: the NMOS in 16 fingers of 12.5 um, the PMOS in 11 of 50 um
Mon1 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon2 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon3 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon4 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon5 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon6 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon7 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon8 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon9 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon10 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon11 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon12 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon13 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon14 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon15 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mon16 pad ngate_n iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mop1 pad ngate_p iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1
Mop2 pad ngate_p iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1
Mop3 pad ngate_p iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1
Mop4 pad ngate_p iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1
Mop5 pad ngate_p iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1
Mop6 pad ngate_p iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1
Mop7 pad ngate_p iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1
Mop8 pad ngate_p iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1
Mop9 pad ngate_p iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1
Mop10 pad ngate_p iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1
Mop11 pad ngate_p iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1

* primary clamps
Mggn1 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn2 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn3 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn4 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn5 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn6 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn7 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggn8 pad iovss iovss iovss sg13_hv_nmos w=12.5u l=0.6u ng=1
Mggp1 pad iovdd iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1
Mggp2 pad iovdd iovdd iovdd sg13_hv_pmos w=50u l=0.5u ng=1

* input path as in lode_pad_in
* isolation and secondary clamps
Riso pad pad_int iovss rppd w=2u l=1.66u
Mcn1 pad_int iovss iovss iovss sg13_hv_nmos w=5u l=0.6u ng=1
Mcn2 pad_int iovss iovss iovss sg13_hv_nmos w=5u l=0.6u ng=1
Mcn3 pad_int iovss iovss iovss sg13_hv_nmos w=5u l=0.6u ng=1
Mcn4 pad_int iovss iovss iovss sg13_hv_nmos w=5u l=0.6u ng=1
Mcp1 pad_int iovdd iovdd iovdd sg13_hv_pmos w=5u l=0.5u ng=1
Mcp2 pad_int iovdd iovdd iovdd sg13_hv_pmos w=5u l=0.5u ng=1
Mcp3 pad_int iovdd iovdd iovdd sg13_hv_pmos w=5u l=0.5u ng=1
Mcp4 pad_int iovdd iovdd iovdd sg13_hv_pmos w=5u l=0.5u ng=1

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
Mdhp_1 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhp_2 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhp_3 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhp_4 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhp_5 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhp_6 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhp_7 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhp_8 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhp_9 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhp_10 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhp_11 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhp_12 rx_n rx vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1
Mdhn_1 rx_n rx vss iovss sg13_hv_nmos w=3u l=0.6u ng=1
Mdhn_2 rx_n rx vss iovss sg13_hv_nmos w=3u l=0.6u ng=1
Mdlp_1 p2c rx_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Mdlp_2 p2c rx_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Mdlp_3 p2c rx_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Mdlp_4 p2c rx_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Mdln_1 p2c rx_n vss iovss sg13_lv_nmos w=2.7u l=0.13u ng=1
Mdln_2 p2c rx_n vss iovss sg13_lv_nmos w=2.7u l=0.13u ng=1

* level shifters from vdd to iovdd
* node a follows the input and node b is its complement. the nmos keepers
* hold both nodes while vdd is at 0, so a latch keeps a defined state
* instead of drifting with leakage
Mc2p_i1p c2p_l1 c2p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Mc2p_i1n c2p_l1 c2p vss iovss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mc2p_i2p c2p_l2 c2p_l1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Mc2p_i2n c2p_l2 c2p_l1 vss iovss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mc2p_na_1 c2p_b c2p_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mc2p_na_2 c2p_b c2p_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mc2p_na_3 c2p_b c2p_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mc2p_nb_1 c2p_a c2p_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mc2p_nb_2 c2p_a c2p_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mc2p_nb_3 c2p_a c2p_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mc2p_pa c2p_a c2p_b iovdd iovdd sg13_hv_pmos w=0.7u l=0.5u ng=1
Mc2p_pb c2p_b c2p_a iovdd iovdd sg13_hv_pmos w=0.7u l=0.5u ng=1
Mc2p_ka c2p_a c2p_b iovss iovss sg13_hv_nmos w=0.3u l=2u ng=1
Mc2p_kb c2p_b c2p_a iovss iovss sg13_hv_nmos w=0.3u l=2u ng=1
Moe_i1p oe_l1 c2p_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Moe_i1n oe_l1 c2p_en vss iovss sg13_lv_nmos w=0.5u l=0.13u ng=1
Moe_i2p oe_l2 oe_l1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Moe_i2n oe_l2 oe_l1 vss iovss sg13_lv_nmos w=0.5u l=0.13u ng=1
Moe_na_1 oe_b oe_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Moe_na_2 oe_b oe_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Moe_na_3 oe_b oe_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Moe_nb_1 oe_a oe_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Moe_nb_2 oe_a oe_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Moe_nb_3 oe_a oe_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Moe_pa oe_a oe_b iovdd iovdd sg13_hv_pmos w=0.7u l=0.5u ng=1
Moe_pb oe_b oe_a iovdd iovdd sg13_hv_pmos w=0.7u l=0.5u ng=1
Moe_ka oe_a oe_b iovss iovss sg13_hv_nmos w=0.3u l=2u ng=1
Moe_kb oe_b oe_a iovss iovss sg13_hv_nmos w=0.3u l=2u ng=1
Mpu_i1p pu_l1 pu_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Mpu_i1n pu_l1 pu_en vss iovss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mpu_i2p pu_l2 pu_l1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Mpu_i2n pu_l2 pu_l1 vss iovss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mpu_na_1 pu_b pu_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpu_na_2 pu_b pu_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpu_na_3 pu_b pu_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpu_nb_1 pu_a pu_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpu_nb_2 pu_a pu_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpu_nb_3 pu_a pu_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpu_pa pu_a pu_b iovdd iovdd sg13_hv_pmos w=0.7u l=0.5u ng=1
Mpu_pb pu_b pu_a iovdd iovdd sg13_hv_pmos w=0.7u l=0.5u ng=1
Mpu_ka pu_a pu_b iovss iovss sg13_hv_nmos w=0.3u l=2u ng=1
Mpu_kb pu_b pu_a iovss iovss sg13_hv_nmos w=0.3u l=2u ng=1
Mpd_i1p pd_l1 pd_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Mpd_i1n pd_l1 pd_en vss iovss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mpd_i2p pd_l2 pd_l1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Mpd_i2n pd_l2 pd_l1 vss iovss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mpd_na_1 pd_b pd_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpd_na_2 pd_b pd_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpd_na_3 pd_b pd_l2 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpd_nb_1 pd_a pd_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpd_nb_2 pd_a pd_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpd_nb_3 pd_a pd_l1 iovss iovss sg13_hv_nmos w=6.67u l=0.6u ng=1
Mpd_pa pd_a pd_b iovdd iovdd sg13_hv_pmos w=0.7u l=0.5u ng=1
Mpd_pb pd_b pd_a iovdd iovdd sg13_hv_pmos w=0.7u l=0.5u ng=1
Mpd_ka pd_a pd_b iovss iovss sg13_hv_nmos w=0.3u l=2u ng=1
Mpd_kb pd_b pd_a iovss iovss sg13_hv_nmos w=0.3u l=2u ng=1

* shifter outputs for the nor
Mc2p_bip_1 c2p_bn c2p_b iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
Mc2p_bip_2 c2p_bn c2p_b iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
Mc2p_bip_3 c2p_bn c2p_b iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
Mc2p_bin_1 c2p_bn c2p_b iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1
Mc2p_bin_2 c2p_bn c2p_b iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1
Mc2p_bin_3 c2p_bn c2p_b iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1
Moe_aip oe_an oe_a iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
Moe_ain oe_an oe_a iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1

* power-on control
* pcc1 and pcc2 hold por low while iovdd ramps faster than the weak pcp1
* can pull por_s up
Mpcn por_s vdd iovss iovss sg13_hv_nmos w=0.3u l=2u ng=1
Mpcp1 por_s iovss iovdd iovdd sg13_hv_pmos w=0.3u l=20u ng=1
Mpcc1 iovdd por_s iovdd iovdd sg13_hv_pmos w=4u l=4u ng=1
Mpcc2 iovss por iovss iovss sg13_hv_nmos w=4u l=4u ng=1
Mpc1p por por_s iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
Mpc1n por por_s iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1
Mpc2p por_b por iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
Mpc2n por_b por iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1

* decode
Mdpp1 dec_p por iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1
Mdpp2 dec_p oe_a iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1
Mdpp3 dec_p c2p_a iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1
Mdpn1_1 dp_m1 c2p_a iovss iovss sg13_hv_nmos w=6u l=0.6u ng=1
Mdpn1_2 dp_m1 c2p_a iovss iovss sg13_hv_nmos w=6u l=0.6u ng=1
Mdpn2_1 dp_m2 oe_a dp_m1 iovss sg13_hv_nmos w=6u l=0.6u ng=1
Mdpn2_2 dp_m2 oe_a dp_m1 iovss sg13_hv_nmos w=6u l=0.6u ng=1
Mdpn3_1 dec_p por dp_m2 iovss sg13_hv_nmos w=6u l=0.6u ng=1
Mdpn3_2 dec_p por dp_m2 iovss sg13_hv_nmos w=6u l=0.6u ng=1
Mdnp1_1 dn_m1 por_b iovdd iovdd sg13_hv_pmos w=3u l=0.5u ng=1
Mdnp1_2 dn_m1 por_b iovdd iovdd sg13_hv_pmos w=3u l=0.5u ng=1
Mdnp2_1 dn_m2 oe_an dn_m1 iovdd sg13_hv_pmos w=3u l=0.5u ng=1
Mdnp2_2 dn_m2 oe_an dn_m1 iovdd sg13_hv_pmos w=3u l=0.5u ng=1
Mdnp3_1 dec_n c2p_bn dn_m2 iovdd sg13_hv_pmos w=3u l=0.5u ng=1
Mdnp3_2 dec_n c2p_bn dn_m2 iovdd sg13_hv_pmos w=3u l=0.5u ng=1
Mdnn1_1 dec_n por_b iovss iovss sg13_hv_nmos w=1.5u l=0.6u ng=1
Mdnn1_2 dec_n por_b iovss iovss sg13_hv_nmos w=1.5u l=0.6u ng=1
Mdnn2_1 dec_n oe_an iovss iovss sg13_hv_nmos w=1.5u l=0.6u ng=1
Mdnn2_2 dec_n oe_an iovss iovss sg13_hv_nmos w=1.5u l=0.6u ng=1
Mdnn3_1 dec_n c2p_bn iovss iovss sg13_hv_nmos w=1.5u l=0.6u ng=1
Mdnn3_2 dec_n c2p_bn iovss iovss sg13_hv_nmos w=1.5u l=0.6u ng=1

* gate chains
Mgp1p_1 gp_1 dec_p iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1
Mgp1p_2 gp_1 dec_p iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1
Mgp1p_3 gp_1 dec_p iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1
Mgp1p_4 gp_1 dec_p iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1
Mgp1n gp_1 dec_p iovss iovss sg13_hv_nmos w=8u l=0.6u ng=1
Mgp2p_1 ngate_p gp_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgp2p_2 ngate_p gp_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgp2p_3 ngate_p gp_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgp2p_4 ngate_p gp_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgp2p_5 ngate_p gp_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgp2p_6 ngate_p gp_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgp2p_7 ngate_p gp_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgp2p_8 ngate_p gp_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgp2n_1 ngate_p gp_1 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mgp2n_2 ngate_p gp_1 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mgp2n_3 ngate_p gp_1 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mgp2n_4 ngate_p gp_1 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mgn1p_1 gn_1 dec_n iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1
Mgn1p_2 gn_1 dec_n iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1
Mgn1n gn_1 dec_n iovss iovss sg13_hv_nmos w=6u l=0.6u ng=1
Mgn2p_1 ngate_n gn_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgn2p_2 ngate_n gn_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgn2p_3 ngate_n gn_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgn2p_4 ngate_n gn_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgn2p_5 ngate_n gn_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgn2p_6 ngate_n gn_1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mgn2n_1 ngate_n gn_1 iovss iovss sg13_hv_nmos w=8u l=0.6u ng=1
Mgn2n_2 ngate_n gn_1 iovss iovss sg13_hv_nmos w=8u l=0.6u ng=1
Mgn2n_3 ngate_n gn_1 iovss iovss sg13_hv_nmos w=8u l=0.6u ng=1

* pulls on pad_int
Mpgp1 pu_g pu_a iovdd iovdd sg13_hv_pmos w=1u l=0.5u ng=1
Mpgp2 pu_g por iovdd iovdd sg13_hv_pmos w=1u l=0.5u ng=1
Mpgn1 pu_g pu_a pu_m iovss sg13_hv_nmos w=1u l=0.6u ng=1
Mpgn2 pu_m por iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1
Mpdp1 pd_m pd_b iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
Mpdp2 pd_g por_b pd_m iovdd sg13_hv_pmos w=2u l=0.5u ng=1
Mpdn1 pd_g pd_b iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1
Mpdn2 pd_g por_b iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1
Mpu pad_int pu_g iovdd iovdd sg13_hv_pmos w=0.5u l=0.8u ng=1
Mpd pad_int pd_g iovss iovss sg13_hv_nmos w=0.5u l=2.6u ng=1

.ENDS
