* ea: error amplifier as placed

* The OTA outputs and its common-mode loop leave the cell apart from the
* network and its sense (ota_out to out, cmfb_out to cmfb_in), so that a
* stability bench can break them. The level above joins each pair.
.subckt ea vdd vss inp inn fbp fbn ota_outp ota_outn outp outn auxp auxn vcm ib pd_h pd_hb
+ cfon_h cfon_hb cfsh_h cfsh_hb cmfb_out cmfb_in

* OTA, its inputs on the summing nodes
Xota vdd vss sump sumn ota_outp ota_outn auxp auxn vcm ib pd_h pd_hb cmfb_out cmfb_in ea_ota

* resistors and integrating capacitors
Xnetwork vdd vss inp inn fbp fbn sump sumn outp outn cfon_h cfon_hb cfsh_h cfsh_hb ea_network

.ends ea
