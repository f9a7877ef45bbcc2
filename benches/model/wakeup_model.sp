emmloop model wake-up into the bench loop

.include benches/bench_loop.spice
.include model_card.spice

* supply settled, controls in the sequencer's timing
vsupply vdd 0 {vdd}
.include controls.spice

* baseband input at its zero code
vzero vin 0 0
xsource inp inn vin 0 baseband_source vcm={vdd/2}

* model and bench loop
ndut vdd 0 inp inn fbp fbn outp outn pd pre samp osten cfsh cfon g0 g1 emmloop_channel
xloop outp outn ready fbp fbn pa pa 0 bench_loop vcm={vdd/2}

.option method=gear
.control
save v(pd) v(ready) v(pa) v(outp) v(outn) v(samp) v(ndut#holdp) v(ndut#holdn)
tran 5n 20u

* hand the waveform to the wake-up measurement
set wr_singlescale
set wr_vecnames
wrdata model_wakeup.txt v(pd) v(ready) v(pa) v(outp) v(outn) v(samp) v(ndut#holdp) v(ndut#holdn)
.endc
.end
