ea characterisation for the behavioural model

.include benches/model/bias_harness.spice
.include benches/model/ea_harness.spice

Vdd vdd 0 {vdd}

* transconductance, outputs held at the reference, input then auxiliary inputs driven
Xgm_in vdd held_in_p held_in_n channel in_ac=1
Vheld_in_p held_in_p 0 {vcm_level}
Vheld_in_n held_in_n 0 {vcm_level}
Xgm_aux vdd held_aux_p held_aux_n channel aux_ac=1
Vheld_aux_p held_aux_p 0 {vcm_level}
Vheld_aux_n held_aux_n 0 {vcm_level}

* Rf and Cf, outputs driven with Cf connected
Xcf vdd drive_p drive_n channel cf=1
Vdrive_p drive_p 0 dc {vcm_level} ac 0.5
Vdrive_n drive_n 0 dc {vcm_level} ac 0.5 180

* Cf's short, outputs driven with Cf connected and shorted
Xsh vdd sh_p sh_n channel cf=1 short=1
Vsh_p sh_p 0 dc {vcm_level} ac 0.5
Vsh_n sh_n 0 dc {vcm_level} ac 0.5 180

* open-loop gain, outputs free with the modulator and wiring load
Xopen vdd open_p open_n channel in_ac=1
Copen_p open_p 0 2.3p
Copen_n open_n 0 2.3p

.control
* 10 Hz and 1 MHz
ac dec 1 10 1e6

* transconductances at 10 Hz
let gm_all = real((i(vheld_in_p) - i(vheld_in_n))/(v(xgm_in.xea.sump) - v(xgm_in.xea.sumn)))
let gm_aux_all = real((i(vheld_aux_p) - i(vheld_aux_n))/(v(xgm_aux.aux_p) - v(xgm_aux.aux_n)))
let gm = gm_all[0]
let aux_ratio = gm_aux_all[0]/gm
echo "gm = $&gm"
echo "aux_ratio = $&aux_ratio"

* network with Cf connected and the outputs driven
* The input and feedback inputs each cross onto the opposite summing node, and the
* current that the output drives through Rf and Cf leaves through both.
let i_in = (v(xcf.in_p) - v(xcf.in_src_p))/1k
let i_fb = (v(xcf.fb_p) - v(xcf.fb_src_p))/1k
let y_f = (i_in + i_fb)/(v(drive_p) - v(xcf.xea.sumn))
let rin_all = real((v(xcf.xea.sumn) - v(xcf.in_p))/i_in)
let rfb_all = real((v(xcf.xea.sumn) - v(xcf.fb_p))/i_fb)
let rin = rin_all[0]
let rfb = rfb_all[0]
let rf = 1/real(y_f[0])
echo "rin = $&rin"
echo "rfb = $&rfb"
echo "rf = $&rf"

* Cf and its connect switch at 1 MHz
let z_c = 1/(y_f[5] - 1/rf)
let cf = -1/(2*pi*1e6*imag(z_c))
let r_cfon = real(z_c)
echo "cf = $&cf"
echo "r_cfon = $&r_cfon"

* Cf's short at 10 Hz, from the output to Cf's switched plate
* The script names the plate's net as the netlist spells it.
let i_sh = (v(xsh.in_p) - v(xsh.in_src_p))/1k + (v(xsh.fb_p) - v(xsh.fb_src_p))/1k
let i_branch = i_sh - (v(sh_p) - v(xsh.xea.sumn))/rf
let r_sh_all = real((v(sh_p) - v(xsh.xea.{plate}))/i_branch)
let r_cfsh = r_sh_all[0]
echo "r_cfsh = $&r_cfsh"

* open-loop gain from the summing nodes
let a_low = (v(open_p) - v(open_n))/(v(xopen.xea.sump) - v(xopen.xea.sumn))
let a0_db = db(a_low[0])
echo "a0_db = $&a0_db"

* crossing of the open-loop gain
ac dec 20 20e6 600e6
let a_open = (v(open_p) - v(open_n))/(v(xopen.xea.sump) - v(xopen.xea.sumn))
let a_open_db = db(a_open)
let a_open_phase = 180/pi*cph(a_open)
meas ac ugb when a_open_db=0
meas ac phase_ugb find a_open_phase at=ugb
.endc
.end
