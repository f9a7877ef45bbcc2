sequencer supply switch, its rise, droop, reset release and power-down current

.include spice/emmloop.spice
.include spice/emmloop_cells.spice

.param t_wake = 1u
.csparam vlow = {vdd_digital}

Vdigital vdd_digital 0 {vdd_digital}

* pd pin through the macro's pin buffer, loaded as in the macro
Vpd pd_src 0 pwl(0 {vdd_digital} {t_wake} {vdd_digital} {t_wake + 2n} 0)
Rpd pd_src pd 50
Xbuf pd_b pd vdd_digital 0 sg13g2_buf_1
Cfanout pd_b 0 30f

Xswitch vdd_digital pd_b vdd_seq 0 sequencer_switch
Xreset vdd_digital pd_b vdd_seq pd_seq 0 sequencer_reset
Cwire vdd_seq 0 100f

* The sequencer's draw, from a clocked run of its kit cells on a fixed
* 1.08 V supply at ss_cold: a 1 mA peak of 0.25 pC at every clock edge and
* 5 uA between them. The cells' own capacitance on the rail is left out.
Iedge vdd_seq 0 pulse(0 1m {t_wake + 0.3u} 0.25n 0.25n 1p 50n)
Idc vdd_seq 0 pwl(0 0 {t_wake + 0.3u} 0 {t_wake + 0.301u} 5u)

.option method=gear
.control
save v(pd_b) v(vdd_seq) v(pd_seq) i(vdigital)
tran 0.05n 1.6u

* power-down: rail clamped, current from vdd_digital
meas tran rail_pd max v(vdd_seq) from=0.5u to=0.95u
meas tran i_pd avg i(vdigital) from=0.5u to=0.95u

* wake-up: rise to 90%, and the rail when the reset ends
let half = vlow / 2
let threshold = 0.9 * vlow
meas tran t_pd when v(pd_b)=$&half fall=1
meas tran t_rail when v(vdd_seq)=$&threshold rise=1
meas tran t_release when v(pd_seq)=$&half fall=1
meas tran rail_release find v(vdd_seq) at=t_release

* clock edges: lowest point of the rail
meas tran rail_min min v(vdd_seq) from=1.35u to=1.6u

let rise_ns = (t_rail - t_pd) * 1e9
let release_ns = (t_release - t_pd) * 1e9
let release_fraction = rail_release / vlow
let droop_mv = (vlow - rail_min) * 1e3
let rail_pd_mv = rail_pd * 1e3
let pd_na = -i_pd * 1e9
echo "rise_ns = $&rise_ns"
echo "release_ns = $&release_ns"
echo "release_fraction = $&release_fraction"
echo "droop_mv = $&droop_mv"
echo "rail_pd_mv = $&rail_pd_mv"
echo "pd_na = $&pd_na"
.endc
.end
