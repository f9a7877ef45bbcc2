* feedback amplifier surround for its block and model benches

* source, loads and bias around one amplifier
.subckt surround vdd inp inn outp outn vcm ib pd_h pd_hb g0_h g0_hb g1_h g1_hb g0=0 g1=0 ib_ideal=10u
Vcm vcm 0 {vsup / 2}
Iib ib 0 {ib_ideal}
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
