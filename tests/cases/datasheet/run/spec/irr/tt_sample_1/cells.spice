* The cells of bench chain
* lo_core, extracted by the project
.subckt lo_core VDD
.ends lo_core
* bias
.subckt bias VDD
.ends bias
