* bias block for the model's characterisation decks

* bias block, powered up
* Each deck's block draws its ib from the sink that feeds it in the macro, so the
* parameters follow the bias current of the corner. A deck ties the sinks that it
* leaves unused to vdd.
.subckt bias_on vdd vcm ib_ota ib_ost ib_fbamp
Vpd pd_h 0 0
Epd pd_hb 0 vdd 0 1
Xbias vdd 0 pd_h pd_hb vcm ib_ota ib_ost ib_fbamp bias_ok_h bias
Cvcm vcm 0 100f
.ends bias_on
