* TAP: well and substrate ties only, no devices
.SUBCKT TAP VDD VSS
.ENDS
