* The cells of bench lna
* lna
.subckt lna VDD
.ends lna
