ea local loop gain with Cf in

* error amplifier with its loop opened at the OTA inputs
* The copy below wires ea_ota and ea_network as spice/ea.spice does, and opens the loop at the OTA
* gates rather than at its output. A break at the output would take Cf and the summing node off the
* OTA; the gates draw no current, so here the output keeps its whole load. Cin puts back the
* input-pair capacitance that the summing nodes lose at the break (cin_pf below reads it).
.subckt ea_gate_break vdd vss inp inn fbp fbn outp outn auxp auxn vcm ib pd_h pd_hb cfon_h cfon_hb cfsh_h cfsh_hb test_p test_n
Xota vdd vss gate_p gate_n outp outn auxp auxn vcm ib pd_h pd_hb vcmfb vcmfb ea_ota
Xnetwork vdd vss inp inn fbp fbn sump sumn outp outn cfon_h cfon_hb cfsh_h cfsh_hb ea_network
Lbreak_p sump gate_p 1g
Lbreak_n sumn gate_n 1g
Vprobe_p test_p test_cp 0
Ctest_p test_cp gate_p 1
Ctest_n test_n gate_n 1
Cin_p sump vss {cin}
Cin_n sumn vss {cin}
Cw_sump sump vss 20f
Cw_sumn sumn vss 20f
.ends ea_gate_break
.param cin=0.76p

* supply and bias stand-ins
* The resistor sink on ib and the divider on vcm stand in for the bias block in this block bench only.
Vdd vdd 0 {vdd}
Rib ib 0 {(vdd-0.85)/10u}
Rvcm_top vdd vcm 20k
Rvcm_bot vcm 0 20k
Cvcm vcm 0 10p
Evcm vcm_buffer 0 vcm 0 1

* baseband source and feedback amplifier stand-in, 1 kOhm per side at vcm
* Vin drives the baseband input differentially for the swing sweep.
Vin in_diff 0 0
Esource_p source_p vcm_buffer in_diff 0 0.5
Esource_n source_n vcm_buffer in_diff 0 -0.5
Rsource_p inp source_p 1k
Rsource_n inn source_n 1k
Rfeedback_p fbp vcm_buffer 1k
Rfeedback_n fbn vcm_buffer 1k

* close phase: Cf connected, discharge open, hold pair at the reference
Vcfon_h cfon_h 0 {vdd}
Vcfon_hb cfon_hb 0 0
Vcfsh_h cfsh_h 0 0
Vcfsh_hb cfsh_hb 0 {vdd}
Vpd_h pd_h 0 0
Vpd_hb pd_hb 0 {vdd}

* modulator, next stage and wiring
Cload_p outp 0 2.3p
Cload_n outn 0 2.3p

* test drive, differential at the OTA gates
Vtest_p test_p 0 dc 0 ac 0.5
Vtest_n test_n 0 dc 0 ac 0.5 180
Xea vdd 0 inp inn fbp fbn outp outn vcm vcm vcm ib pd_h pd_hb cfon_h cfon_hb cfsh_h cfsh_hb test_p test_n ea_gate_break

.control
op
print v(outp) v(outn) v(xea.sump) v(xea.gate_p) v(vcm)
ac dec 40 10 2g

* loop gain, returned over injected
let injected = v(xea.gate_p) - v(xea.gate_n)
let loop = -(v(xea.sump) - v(xea.sumn))/injected
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac cross when loop_db=0
meas ac cross_ph find loop_ph when loop_db=0
let ea_pm_deg = 180 + cross_ph
let cross_mhz = cross/1e6
echo "ea_pm_deg = $&ea_pm_deg"
echo "cross_mhz = $&cross_mhz"

* OTA gain under the same load
let ota = (v(outp) - v(outn))/injected
let ota_db = db(ota)
meas ac ugb when ota_db=0
let ugb_mhz = ugb/1e6
echo "ugb_mhz = $&ugb_mhz"

* input capacitance seen at one gate
let cin_f = imag(i(v.xea.vprobe_p)/v(xea.gate_p))/(2*pi*frequency)
meas ac cin_at_1meg find cin_f at=1e6
let cin_pf = cin_at_1meg*1e12
echo "cin_pf = $&cin_pf"

* output swing, where the summing-node error has grown by 1 mV
* Rf/Rin = 50, so +-50 mV at the input asks for +-2.5 V at the output, beyond the rails. The error
* is taken from its value at zero input, so that the OTA offset does not count.
dc vin -50m 50m 0.25m
let out_diff = v(outp) - v(outn)
let error_signed = v(xea.sump) - v(xea.sumn)
meas dc error_zero find error_signed at=0
let error = abs(error_signed - error_zero)
meas dc vin_low when error=1m fall=1
meas dc vin_high when error=1m rise=last
meas dc out_low find out_diff at=vin_low
meas dc out_high find out_diff at=vin_high
let swing_v = min(abs(out_low), abs(out_high))
echo "swing_v = $&swing_v"
.endc
.end
