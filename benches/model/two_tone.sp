emmloop model two-tone test through the bench amplifier

.include benches/bench_loop.spice
.include model_card.spice
.include two_tone_params.spice

* channel in CLOSE, offsets out
vsupply vdd 0 {vdd}
vpd pd 0 0
vpre pre 0 0
vsamp samp 0 0
vost osten 0 0
vcfsh cfsh 0 0
vcfon cfon 0 {vdd_digital}
vready ready 0 {vdd_digital}
vg0 g0 0 0
vg1 g1 0 0

* two tones of equal amplitude
vtone1 tone1 0 sin(0 {amplitude} {f1})
vtone2 vin tone1 sin(0 {amplitude} {f2})
xsource inp inn vin 0 baseband_source vcm={vdd/2} offset_in=0

* The parameter file joins fb_in to pa with the loop closed and to ground with it open.
ndut vdd 0 inp inn fbp fbn outp outn pd pre samp osten cfsh cfon g0 g1 emmloop_channel
xloop outp outn ready fbp fbn pa fb_in 0 bench_loop vcm={vdd/2} offset_fb=0

.option method=gear
.control
* The script fills in the settling time and the end of the window.
tran 0.5u {t_stop} {t_start} 0.5u
linearize v(pa)
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt v(pa)
.endc
.end
