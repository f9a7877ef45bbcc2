fbamp characterisation for the behavioural model

* The amplifier stays schematic. Newton needs the node sets near the operating
* point at ss_cold with an ideal 10 uA sink on ib.
.param vsup = {vdd}
.csparam vsup = {vdd}

.include benches/blocks/fbamp_surround.spice

Vvdd vdd 0 {vsup}
Xg0 vdd i0p i0n o0p o0n gainrun g0=0 g1=0
Xg1 vdd i1p i1n o1p o1n gainrun g0=1 g1=0
Xg2 vdd i2p i2n o2p o2n gainrun g0=0 g1=1
Xg3 vdd i3p i3n o3p o3n gainrun g0=1 g1=1

.control
ac dec 20 10 1g

* gain magnitude from the pins, closed-loop bandwidth and input resistance at each step
foreach k 0 1 2 3
  let g = -(v(o{$k}p) - v(o{$k}n)) / (v(i{$k}p) - v(i{$k}n))
  let gain = real(g[0])
  echo "gain{$k} = $&gain"
  let gdb = db(g)
  let edge = db(gain) - 3
  meas ac f_fb{$k} when gdb=$&edge fall=1
  let i_pin = (v(xg{$k}.xs.dp) - v(i{$k}p)) / 1k
  let r_pin = real((v(i{$k}p) - v(xg{$k}.vcm)) / i_pin)
  let rin_fb = r_pin[0]
  echo "rin_fb{$k} = $&rin_fb"
end
.endc
.end
