fbamp characterisation for the behavioural model

* The amplifier stays schematic. Newton needs the node sets near the operating
* point at ss_cold with an ideal 10 uA sink on ib.
.param vsup = {vdd}
.csparam vsup = {vdd}

* source, loads and bias around one amplifier
.subckt surround vdd inp inn outp outn vcm ib pd_h pd_hb g0_h g0_hb g1_h g1_hb g0=0 g1=0
Vcm vcm 0 {vsup / 2}
Iib ib 0 10u
Vpd pd_h 0 0
Vpdb pd_hb 0 {vsup}
Vg0 g0_h 0 {g0 * vsup}
Vg0b g0_hb 0 {(1 - g0) * vsup}
Vg1 g1_h 0 {g1 * vsup}
Vg1b g1_hb 0 {(1 - g1) * vsup}
* demodulator through 1 kOhm per side
Vdp dp vcm dc 0 ac 0.5
Vdn dn vcm dc 0 ac 0.5 180
Rsp dp inp 1k
Rsn dn inn 1k
* error amplifier input: Rfb into a virtual ground, and wiring
Rfbp outp vcm 40k
Rfbn outn vcm 40k
Cwp outp 0 0.5p
Cwn outn 0 0.5p
.ends surround

* closed loop, gain
.subckt gainrun vdd inp inn outp outn g0=0 g1=0
Xs vdd inp inn outp outn vcm ib pd_h pd_hb g0_h g0_hb g1_h g1_hb surround g0={g0} g1={g1}
Xa vdd 0 inp inn outp outn vcm ib pd_h pd_hb g0_h g0_hb g1_h g1_hb fbamp
.nodeset v(xa.xcore.o1a)={vsup-0.96} v(xa.xcore.o1b)={vsup-0.96} v(xa.xcore.cmc)={vsup-1.28} v(xa.xcore.cmr)={vsup-1.28}
+ v(xa.xcore.nbias)=0.95 v(ib)={vsup-1.0} v(xa.xcore.tail)=0.5 v(xa.xcore.ctail)=0.4 v(outp)={vsup/2} v(outn)={vsup/2}
.ends gainrun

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
