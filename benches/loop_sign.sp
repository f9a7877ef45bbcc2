emmloop Cartesian loop sign at step 0

.include spice/emmloop.spice
.include benches/bench_loop.spice
.include benches/loop_core.spice

.control
* The point comes from the same 15 us transient behind the soft start as the
* loop bench's Cartesian points, which that bench shows settled.
alterparam v_cartesian = 1
reset
optran 0 0 0 200n 15u 0
ac dec 20 10 1k

* loop gain broken at the demodulator input, which draws no current
let forward = real(v(pa)/v(fb_in))
meas ac gain_100hz find forward at=100
echo "loop_gain_100hz = $&gain_100hz"
.endc
.end
