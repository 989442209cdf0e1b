.SUBCKT probe_tri pad a en up down y iovdd iovss vdd vss
.ENDS
