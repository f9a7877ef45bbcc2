emmloop hold-node leakage in CLOSE under a full-scale tone

.include spice/emmloop.spice
.include benches/bench_loop.spice

* held common mode against vcm and held differential, written by the drift
* bench's script from the wake-up of the same corner
.include drift_params.spice

* supplies, ramped from zero
vsupply vdd 0 pwl(0 0 1u {vdd})
vdigital vdd_digital 0 pwl(0 0 50n {vdd_digital})

* modulator enabled, as in CLOSE
vready ready 0 {vdd_digital}

* full-scale 200 kHz tone through the closed loop
vtone vin 0 sin(0 1 200k)
xsource inp inn vin 0 baseband_source vcm={vdd/2}

* analog core in CLOSE with every loop closed, and the bench loop
xclosed vdd vdd_digital 0 inp inn fbp fbn outp outn closed_core
xloop outp outn ready fbp fbn pa pa 0 bench_loop vcm={vdd/2}

* Hold each hold node at its held level with a bench source, whose current is
* then the node's leakage. The hold capacitors carry no current at a fixed
* voltage. The levels follow the macro's own vcm, as the wake-up left them.
bheld_p held_p 0 v = v(xclosed.xcore.vcm) + {hold_cm + hold_split / 2}
bheld_n held_n 0 v = v(xclosed.xcore.vcm) + {hold_cm - hold_split / 2}
vheld_p held_p xclosed.xcore.hold_p 0
vheld_n held_n xclosed.xcore.hold_n 0

* Shrink gmin, which ngspice puts across every junction: at 1e-12 S it adds
* about 10 pA of false leakage to each hold node, thirty times the real one.
.option method=gear gmin=1e-15 abstol=1e-14
.control
save v(xclosed.xcore.ost_p) v(xclosed.xcore.ost_n) v(xclosed.xcore.vcm) v(pa) i(vheld_p) i(vheld_n)

* Start from zero and let the core settle for 15 us. An operating point of
* this core needs the transient fallback, which with gmin at 1e-15 S stops on
* a time step too small.
tran 5n 25u uic

* leakage out of each hold node, averaged over two tone periods
meas tran leak_p avg i(vheld_p) from=15u to=25u
meas tran leak_n avg i(vheld_n) from=15u to=25u
let leak_p_pa = leak_p * 1e12
let leak_n_pa = leak_n * 1e12

* outer node of the open switch against the reference
let outer_p_diff = v(xclosed.xcore.ost_p) - v(xclosed.xcore.vcm)
let outer_n_diff = v(xclosed.xcore.ost_n) - v(xclosed.xcore.vcm)
meas tran outer_p avg outer_p_diff from=15u to=25u
meas tran outer_n avg outer_n_diff from=15u to=25u
let outer_p_mv = outer_p * 1e3
let outer_n_mv = outer_n * 1e3
meas tran pa_peak max v(pa) from=15u to=25u

* how far the reference and the outer nodes move over the averaging window
let settle = 0
foreach node v(xclosed.xcore.vcm) v(xclosed.xcore.ost_p) v(xclosed.xcore.ost_n)
  let trace = $node
  meas tran window_start find trace at=15u
  let moved = abs(trace - window_start)
  meas tran window_moved max moved from=15u to=25u
  if window_moved > settle
    let settle = window_moved
  end
end
let settle_mv = settle * 1e3

echo "leak_p_pa = $&leak_p_pa"
echo "leak_n_pa = $&leak_n_pa"
echo "outer_p_mv = $&outer_p_mv"
echo "outer_n_mv = $&outer_n_mv"
echo "pa_peak_v = $&pa_peak"
echo "settle_mv = $&settle_mv"
.endc
.end
