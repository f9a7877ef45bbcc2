* transconductor bias for the model's characterisation decks

* bias block's ost sink on the ib pin
.subckt ost_bias vdd ib
Xbias vdd vcm_bias vdd ib_sink vdd bias_on
Vib ib ib_sink 0
.ends ost_bias
