.SUBCKT lode_pad_vddio iovdd iovss vdd vss

* each device is listed finger by finger as cells/lode_pad_vddio/lode_pad_vddio.tcl
* draws it, since the kit's KLayout LVS compares devices without merging
* parallel ones

* rail clamp, 44 fingers of 57 um
Mclamp1 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp2 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp3 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp4 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp5 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp6 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp7 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp8 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp9 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp10 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp11 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp12 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp13 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp14 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp15 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp16 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp17 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp18 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp19 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp20 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp21 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp22 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp23 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp24 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp25 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp26 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp27 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp28 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp29 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp30 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp31 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp32 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp33 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp34 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp35 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp36 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp37 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp38 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp39 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp40 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp41 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp42 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp43 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1
Mclamp44 iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u ng=1

* timer: rhigh in 8 segments of 12.5 um from iovdd to rc, and a gate capacitor
Rtimer1 iovdd rt1 iovss rhigh w=0.5u l=12.5u
Rtimer2 rt1 rt2 iovss rhigh w=0.5u l=12.5u
Rtimer3 rt2 rt3 iovss rhigh w=0.5u l=12.5u
Rtimer4 rt3 rt4 iovss rhigh w=0.5u l=12.5u
Rtimer5 rt4 rt5 iovss rhigh w=0.5u l=12.5u
Rtimer6 rt5 rt6 iovss rhigh w=0.5u l=12.5u
Rtimer7 rt6 rt7 iovss rhigh w=0.5u l=12.5u
Rtimer8 rt7 rc iovss rhigh w=0.5u l=12.5u
Mtimer1 iovss rc iovss iovss sg13_hv_nmos w=10u l=9.5u ng=1
Mtimer2 iovss rc iovss iovss sg13_hv_nmos w=10u l=9.5u ng=1
Mtimer3 iovss rc iovss iovss sg13_hv_nmos w=10u l=9.5u ng=1
Mtimer4 iovss rc iovss iovss sg13_hv_nmos w=10u l=9.5u ng=1

* three inverters from rc to the clamp gate
Mp1_1 n1 rc iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mp1_2 n1 rc iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mn1 n1 rc iovss iovss sg13_hv_nmos w=4u l=0.6u ng=1
Mp2 n2 n1 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
Mn2_1 n2 n1 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mn2_2 n2 n1 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mn2_3 n2 n1 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mn2_4 n2 n1 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mp3_1 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_2 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_3 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_4 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_5 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_6 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_7 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_8 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_9 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_10 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_11 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_12 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_13 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_14 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_15 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mp3_16 ngate n2 iovdd iovdd sg13_hv_pmos w=12.5u l=0.5u ng=1
Mn3_1 ngate n2 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mn3_2 ngate n2 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mn3_3 ngate n2 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
Mn3_4 ngate n2 iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1

* iovdd decoupling, which holds the first nanosecond of a pulse until the
* clamp is on
Mdecap1 iovss iovdd iovss iovss sg13_hv_nmos w=20u l=10u ng=1
Mdecap2 iovss iovdd iovss iovss sg13_hv_nmos w=20u l=10u ng=1
Mdecap3 iovss iovdd iovss iovss sg13_hv_nmos w=20u l=10u ng=1
Mdecap4 iovss iovdd iovss iovss sg13_hv_nmos w=20u l=10u ng=1
Mdecap5 iovss iovdd iovss iovss sg13_hv_nmos w=20u l=10u ng=1
Mdecap6 iovss iovdd iovss iovss sg13_hv_nmos w=20u l=10u ng=1
.ENDS
