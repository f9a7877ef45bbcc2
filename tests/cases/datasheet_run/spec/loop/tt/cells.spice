* The cells of bench loop
* ea, extracted by Magic
.subckt ea a b
.ends ea
* bias
.subckt bias a b
.ends bias
