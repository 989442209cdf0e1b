.SUBCKT lode_pad_vss iovdd iovss vdd vss
.ENDS
