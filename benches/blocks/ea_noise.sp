ea input-referred noise in close
.include spice/ea.spice

* supply and bias stand-ins
* The resistor sink on ib and the divider on vcm stand in for the bias block in this block bench only.
* The feedback and auxiliary inputs rest on a buffered copy of vcm, so that the divider's own noise
* reaches the error amplifier only as common mode.
Vdd vdd 0 {vdd}
Rib ib 0 {(vdd-0.85)/10u}
Rvcm_top vdd vcm 20k
Rvcm_bot vcm 0 20k
Cvcm vcm 0 10p
Evcm vcm_buffer 0 vcm 0 1

* baseband source, 1 kOhm per side
Vin in_diff 0 dc 0 ac 1
Esource_p source_p vcm_buffer in_diff 0 0.5
Esource_n source_n vcm_buffer in_diff 0 -0.5
Rsource_p inp source_p 1k
Rsource_n inn source_n 1k

* demodulator at rest, 1 kOhm per side
Rfeedback_p fbp vcm_buffer 1k
Rfeedback_n fbn vcm_buffer 1k

* close: Cf connected, its short open, powered
Vcfon_h cfon_h 0 {vdd}
Vcfon_hb cfon_hb 0 0
Vcfsh_h cfsh_h 0 0
Vcfsh_hb cfsh_hb 0 {vdd}
Vpd_h pd_h 0 0
Vpd_hb pd_hb 0 {vdd}

* error amplifier with its break pairs joined, hold pair at the reference
Xea vdd 0 inp inn fbp fbn outp outn outp outn vcm_buffer vcm_buffer vcm ib pd_h pd_hb
+ cfon_h cfon_hb cfsh_h cfsh_hb cmfb cmfb ea
Cload_p outp 0 2.3p
Cload_n outn 0 2.3p

* lone rppd for the noise check, one 10 kOhm input segment fed by a 1 A ac current
XRcheck rcheck 0 0 rppd w=1u l=38.7u
Icheck 0 rcheck dc 0 ac 1
Btemp temp_c 0 v=temper

.control
set num_threads=1
op
print v(outp) v(outn) v(xea.sump) v(xea.sumn)
let temp_k = v(temp_c) + 273.15

* measure the lone rppd's resistance
ac lin 1 100k 100k
let r_check = mag(v(rcheck))
let r_check_kohm = r_check/1e3
echo "r_check_kohm = $&r_check_kohm"

* compare its output noise with 4kTR
noise v(rcheck) icheck lin 2 100k 200k
setplot noise1
let thermal = 4*1.380649e-23*op1.temp_k*ac1.r_check
let rppd_noise_ratio = onoise_spectrum[0]^2/thermal
echo "rppd_noise_ratio = $&rppd_noise_ratio"
if abs(rppd_noise_ratio - 1) > 0.1
  echo "rppd noise check failed, the resistor noise figures below are not trusted"
end

* input-referred noise, baseband input to the differential output
* The grid puts 10 kHz and 100 kHz on points 40 and 60.
noise v(outp,outn) vin dec 20 100 1meg
setplot noise3
let density = inoise_spectrum*1e9
let in_10k_nv = density[40]
let in_100k_nv = density[60]
let f_10k = frequency[40]
let f_100k = frequency[60]
echo "read at $&f_10k Hz and $&f_100k Hz"
echo "in_10k_nv = $&in_10k_nv"
echo "in_100k_nv = $&in_100k_nv"

* integrate from 100 Hz to 1 MHz
setplot noise4
let in_total_uv = inoise_total*1e6
let out_total_uv = onoise_total*1e6
echo "in_total_uv = $&in_total_uv"
echo "out_total_uv = $&out_total_uv"
.endc
.end
