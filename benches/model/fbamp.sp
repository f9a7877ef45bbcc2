fbamp characterisation for the behavioural model

* The amplifier stays schematic. Its ib comes from the bias block's fbamp sink
* in place of the surround's ideal sink.
.param vsup = {vdd}
.csparam vsup = {vdd}

.include benches/model/bias_harness.spice
.include benches/blocks/fbamp_surround.spice

* closed loop on the bias block
* Newton needs the node sets near the operating point. Without those on the bias
* block's nodes, the four copies fell back to a pseudo-transient operating point at
* tt and ss_cold that ended before the bias settled, 3 to 12% above its current.
.subckt biasedrun vdd inp inn outp outn g0=0 g1=0
Xs vdd inp inn outp outn vcm ib pd_h pd_hb g0_h g0_hb g1_h g1_hb surround g0={g0} g1={g1} ib_ideal=0
Xbias vdd vcm_bias vdd vdd ib_sink bias_on
Vib ib ib_sink 0
Xa vdd 0 inp inn outp outn vcm ib pd_h pd_hb g0_h g0_hb g1_h g1_hb fbamp
.nodeset v(xa.xcore.o1a)={vsup-0.96} v(xa.xcore.o1b)={vsup-0.96} v(xa.xcore.cmc)={vsup-1.28} v(xa.xcore.cmr)={vsup-1.28}
+ v(xa.xcore.nbias)=0.95 v(ib)={vsup-1.0} v(xa.xcore.tail)=0.5 v(xa.xcore.ctail)=0.4 v(outp)={vsup/2} v(outn)={vsup/2}
+ v(xbias.xbias.pg)={vsup-1.08} v(xbias.xbias.ng)=0.85 v(xbias.xbias.nb)=0.85 v(xbias.xbias.nc)=1.21
+ v(xbias.xbias.ns)=0.1 v(xbias.xbias.c)={vsup-0.2} v(xbias.xbias.k)=0 v(xbias.xbias.mid)={vsup/2}
+ v(xbias.xbias.gn)={vsup/2+1.05} v(xbias.xbias.gp)={vsup/2-0.75}
.ends biasedrun

Vvdd vdd 0 {vsup}
Xg0 vdd i0p i0n o0p o0n biasedrun g0=0 g1=0
Xg1 vdd i1p i1n o1p o1n biasedrun g0=1 g1=0
Xg2 vdd i2p i2n o2p o2n biasedrun g0=0 g1=1
Xg3 vdd i3p i3n o3p o3n biasedrun g0=1 g1=1

.control
* current that the bias block's sink draws from the ib pin
op
let bias_fbamp_ua = i(v.xg0.vib) * 1e6
echo "bias_fbamp_ua = $&bias_fbamp_ua"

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
