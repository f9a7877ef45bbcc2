* The cells of bench start
* bias
.subckt bias a b
.ends bias
