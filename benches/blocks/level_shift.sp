level shifter bank, delays and static current

.param vlow = {vdd_digital}
.csparam vlow = {vdd_digital}
.csparam vhigh = {vdd}
Vvdd vdd 0 {vdd}
Vvdd_digital vdd_digital 0 {vlow}

* inputs, all toggled together
Vin lin 0 pwl(0 0 20n 0 20.1n {vlow} 120n {vlow} 120.1n 0)
Vbias_ok bias_ok_h 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)

Xdut vdd vdd_digital 0 lin lin lin lin lin lin lin lin bias_ok_h
+ pd_h pd_hb pre_h pre_hb samp_h samp_hb osten_h osten_hb cfsh_h cfsh_hb cfon_h cfon_hb
+ g0_h g0_hb g1_h g1_hb bias_ok level_shift

* gate loads of the consumers
C1 pd_h 0 50f
C2 pd_hb 0 50f
C3 pre_h 0 50f
C4 pre_hb 0 50f
C5 samp_h 0 50f
C6 samp_hb 0 50f
C7 osten_h 0 50f
C8 osten_hb 0 50f
C9 cfsh_h 0 50f
C10 cfsh_hb 0 50f
C11 cfon_h 0 50f
C12 cfon_hb 0 50f
C13 g0_h 0 50f
C14 g0_hb 0 50f
C15 g1_h 0 50f
C16 g1_hb 0 50f
C17 bias_ok 0 10f

.option method=gear reltol=1e-4
.control
tran 20p 200n
let half_low = vlow / 2
let half = vhigh / 2
let worst = 0
foreach name pd pre samp osten cfsh cfon g0 g1
  meas tran d1 trig v(lin) val=half_low rise=1 targ v({$name}_h) val=half rise=1
  meas tran d2 trig v(lin) val=half_low fall=1 targ v({$name}_h) val=half fall=1
  meas tran d3 trig v(lin) val=half_low rise=1 targ v({$name}_hb) val=half fall=1
  meas tran d4 trig v(lin) val=half_low fall=1 targ v({$name}_hb) val=half rise=1
  let dmax = max(max(d1, d2), max(d3, d4))
  let dmax_ns = dmax * 1e9
  echo "delay_{$name}_ns = $&dmax_ns"
  let worst = max(worst, dmax_ns)
end
meas tran e1 trig v(bias_ok_h) val=half rise=1 targ v(bias_ok) val=half_low rise=1
meas tran e2 trig v(bias_ok_h) val=half fall=1 targ v(bias_ok) val=half_low fall=1
let down_ns = max(e1, e2) * 1e9
echo "delay_bias_ok_ns = $&down_ns"
echo "delay_max_ns = $&worst"

* static current in each state, both supplies
meas tran ihigh_a avg i(Vvdd) from=100n to=115n
meas tran ihigh_d avg i(Vvdd_digital) from=100n to=115n
meas tran ilow_a avg i(Vvdd) from=180n to=195n
meas tran ilow_d avg i(Vvdd_digital) from=180n to=195n
let static_high_na = -(ihigh_a + ihigh_d) * 1e9
let static_low_na = -(ilow_a + ilow_d) * 1e9
echo "static_high_na = $&static_high_na"
echo "static_low_na = $&static_low_na"
.endc
.end
