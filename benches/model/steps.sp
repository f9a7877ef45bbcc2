emmloop model closed-loop gain at each feedback step

.include benches/bench_loop.spice
.include model_card.spice

* one closed channel per step, offsets out
.subckt closed vdd vin pa step=0
vpd pd 0 0
vpre pre 0 0
vsamp samp 0 0
vost osten 0 0
vcfsh cfsh 0 0
vcfon cfon 0 {vdd_digital}
vready ready 0 {vdd_digital}
vg0 g0 0 {(step - 2 * floor(step / 2)) * vdd_digital}
vg1 g1 0 {floor(step / 2) * vdd_digital}
xsource inp inn vin 0 baseband_source vcm={vdd/2} offset_in=0
ndut vdd 0 inp inn fbp fbn outp outn pd pre samp osten cfsh cfon g0 g1 emmloop_channel
xloop outp outn ready fbp fbn pa pa 0 bench_loop vcm={vdd/2} offset_fb=0
.ends closed

vsupply vdd 0 {vdd}
vin vin 0 dc 0 ac 1
xstep0 vdd vin pa0 closed step=0
xstep1 vdd vin pa1 closed step=1
xstep2 vdd vin pa2 closed step=2
xstep3 vdd vin pa3 closed step=3

.control
ac lin 1 1k 1k
foreach k 0 1 2 3
  let gain_db = db(mag(v(pa{$k})))
  echo "closed_gain{$k}_db = $&gain_db"
end
.endc
.end
