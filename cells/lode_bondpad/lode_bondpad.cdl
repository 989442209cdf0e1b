.SUBCKT lode_bondpad pad
.ENDS
