* The cells of bench wakeup
* ea, extracted by Magic
.subckt ea a b
.ends ea
* hold_cap, extracted by Magic
.subckt hold_cap a b
.ends hold_cap
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A
.ends sg13g2_buf_1
* bias
.subckt bias a b
.ends bias
