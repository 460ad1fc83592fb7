* The cells of bench model
* yarnel_core, extracted by Magic
.subckt yarnel_core INP INN
.ends
* yarnel_bias
.subckt yarnel_bias F0_5 VDD VSS
.ends
