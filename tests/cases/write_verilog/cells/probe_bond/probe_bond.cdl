.SUBCKT probe_bond pad
.ENDS
