* error amplifier harness for the model's characterisation decks

* reference
* The divider's vcm and the held outputs sit at exactly vdd/2, so that the
* common-mode loop sees no error with the outputs held.
.param vcm_level = {vdd/2}

* one error amplifier with its harness
* Inputs, feedback and auxiliary inputs come through 1 kOhm from the reference.
* Cf is out and shorted (cf=0) or connected (cf=1), and short=1 keeps the
* short on with Cf connected.
.subckt channel vdd outp outn in_ac=0 fb_ac=0 aux_ac=0 in_dc=0 cf=0 short=0
Xbias vdd vcm_bias ib_sink vdd vdd bias_on
Vib ib ib_sink 0
Rvcm_top vdd vcm 20k
Rvcm_bot vcm 0 20k
Cvcm vcm 0 10p
Vin_p in_src_p vcm dc {in_dc/2} ac {in_ac/2}
Vin_n in_src_n vcm dc {-in_dc/2} ac {in_ac/2} 180
Rin_src_p in_src_p in_p 1k
Rin_src_n in_src_n in_n 1k
Vfb_p fb_src_p vcm dc 0 ac {fb_ac/2}
Vfb_n fb_src_n vcm dc 0 ac {fb_ac/2} 180
Rfb_src_p fb_src_p fb_p 1k
Rfb_src_n fb_src_n fb_n 1k
Vaux_p aux_src_p vcm dc 0 ac {aux_ac/2}
Vaux_n aux_src_n vcm dc 0 ac {aux_ac/2} 180
Raux_p aux_src_p aux_p 1k
Raux_n aux_src_n aux_n 1k
Vcfon cfon 0 {cf*vdd}
Vcfonb cfonb 0 {(1-cf)*vdd}
Vcfsh cfsh 0 {max(1-cf, short)*vdd}
Vcfshb cfshb 0 {(1-max(1-cf, short))*vdd}
Xea vdd 0 in_p in_n fb_p fb_n outp outn outp outn aux_p aux_n vcm ib 0 vdd
+ cfon cfonb cfsh cfshb cmfb cmfb ea
.ends channel
