# Design notes

Each entry is a failure met while designing, with its cause and the fix.
Figures are from schematic runs at the corner named.

## Error amplifier OTA

- **A0 was 64.7 dB (tt).** The 2 MOhm Rf load and a low output resistance,
  with the folding sources and sinks at about 0.3 V of Vds. The input pair
  was raised to 120 uA a side (gm 1.8 mS), the input and sink cascodes got a
  longer L, and weaker cascode-bias diodes now give about 0.45 V on the
  sources and 0.4 V on the sinks. A0 is 68.5 dB.
- **CMFB phase margin was 62 degrees (tt).** The whole sink was under
  common-mode control, which gave too much loop gain and gate capacitance on
  vcmfb. Each sink is now split into 40 uA fixed and 40 uA from the CMFB,
  with L = 1 um on the control devices. The margin is 71 degrees or more.
- **Output common mode was up to 80 mV off at ss_cold.** Mirror ratios moved
  with Vds over the corners, and the CMFB trims only the small difference
  of sources and sinks. Cascode-replica references for the PMOS unit, the
  fixed sinks and the CMFB diode, a dummy diode for equal drain voltages on
  both sensing pairs, and 4 um fingers throughout the tail family bring it
  to -18 to +31 mV.
- **The replica cascodes sat at the edge of saturation at ff_hot.** They were
  widened for a lower Vdsat.
- **The auxiliary ratio came out at 0.0297.** rppd measures about 308 Ohm per
  square with its heads at this width, not 260. The degeneration is now
  2 x 38 um, which gives 0.0335 at tt.
- **The first swing figure failed under mismatch (0.25 V).** The measurement
  counted the OTA's own offset against the 1 mV error limit. The error is now
  taken from its value at zero input.

## Sequencer co-simulation

- **The sequencer never saw its reset.** d_cosim hands Icarus an input only
  when it changes, so a pd pin held high from the operating point reached
  the logic as 0 and the flops stayed unknown. Raising pd at 5 ns from a low
  start fixed the logic, but then the operating point had every block on
  with unknown controls, and it failed. The benches now start from zero
  (uic) with both supplies and pd ramping up together in 1 us, as in a
  power-up, and the logic sees pd rise as an edge.
- **The powered-down operating point did not converge at ss_cold,** and
  every node came out as NaN. Most nodes float in power-down, with only a
  few fA of leakage at -40 C. The power-up start above takes no operating
  point.
- **The state counts came out short by up to five cycles.** adc_bridge gives
  an unknown level between its two thresholds, and the clock gate passed
  0 to x and x to 1 as two rising edges. The input bridge now has one
  threshold at half of vdd_digital.

## Bias, level shifters and feedback amplifier

- **The vcm buffer had no headroom for its sink.** With its bulk at vdd, the
  replica PMOS's body effect pushed its gate to about 0.15 V. The replica
  and output PMOS now have their bulk tied to their source.
- **vcm sat 26 mV low.** The top and bottom replica currents differed by 4%
  with their drain voltages, and the difference flowed into the 125 kOhm
  divider. The bottom sink was narrowed by 4%, which leaves -2 mV at tt.
- **The bias current was 18 uA on the first cut.** The core runs in moderate
  inversion, where the square-law value of the degeneration resistor is too
  small. The resistor is 85 um long now, with the bias_ok comparator's
  resistor scaled with it. bias_ok trips at 69% of the core current.
- **The thin-oxide inverters of the level shifters leaked 60 to 110 nA at
  ff_hot,** from channel leakage at l = 0.13 um and gate leakage at
  l = 0.5 um. At w = 0.5/1 um and l = 0.2 um the bank leaks 10 to 24 nA.
- **The feedback amplifier had 22 degrees of phase margin on the first cut.**
  The second stage was weak (gm/Id of 3.5), the input pair at L = 0.5 um had
  a low output resistance, and Cc was small. The second-stage PMOS is now
  75/0.5 um, the input pair 40/1 um, the NMOS sources L = 2 um, with Cc of
  2.4 pF and Rz of 2.4 kOhm. The margin is 64 degrees or more.
- **The feedback amplifier's operating point failed at ss_cold** in its block
  bench, where Newton from zero does not converge with ib fed from a high
  impedance. Its block bench sets nodesets near the operating point.

## Offset sampling

- **Hold-node leakage was 12 pA at ff_hot.** PMOS drains on the hold node leak
  0.2 to 11 pA at 85 C (gate-induced leakage and the n-well junction). Every
  device on a hold node is now NMOS (main switch, half-size dummy,
  precharge, short), which gives 0.08 pA. A gate at vdd still leaves about
  0.3 V of overdrive at ss_cold and 3.0 V.
- **The transconductor's offset sigma was 4.4 mV.** Split-tail mismatch is not
  attenuated by the degeneration, because that current has no other path.
  The tails are now large, long devices on a fixed bias, with only small
  trims left to the common-mode loop. The sigma is 1.28 mV.
- **A 50 to 65 mV common-mode kick reached the hold pair at enable.** With the
  tails cut while parked, the source nodes floated up and had to recharge
  before the pair carried current. The pair now keeps running while parked,
  steered into vdd, and its common-mode loop stays on. The kick is 12 mV.
- **The transconductor's common-mode error reached 40 mV.** The load cascode
  bias was moved down for more load headroom, the tails trimmed to 8.8 um
  and the sense pair widened, for 12 to 16 mV.
- **Gm was 3.28 uS on the first cut.** rppd measures about 320 Ohm per square
  at w = 0.5 um. The degeneration is 4 x 185 um now.
- **The transconductor restarted slowly.** Pulling its ib line to vdd while
  parked would cost about 1 us at enable, from the large gate capacitance.
  The loads are cut at their cascode gates instead, and the NMOS reference
  stays biased.

## Benches

- **The Cartesian loop was open in every operating point.** The bench's 50 ns
  delay was an ideal transmission line, which ngspice leaves open at DC, so
  the ac loop bench saw a loop gain far below the real one. The delay is now
  a four-section LC line of 50 Ohm, which passes DC.
- **The loop bench found a false operating point in SAMPLE,** with the hold
  pair near 0.4 V where the wake-up transient holds it at 1.66 V. The hold
  pair rests on the transconductor's weak common-mode loop, whose range is
  small. Nodesets alone made the operating point fail. The loop bench now
  anchors each hold node to vcm through 1 GOhm, which gives the transient's
  levels within 1 mV and leaves the loops untouched above 10 Hz.
- **The wake-up run stopped with a time step too small at 22.7 us** at
  reltol = 1e-4. At reltol = 1e-3 it completes, in 2 minutes instead of 8.
- **The second run of a deck lost its sequencer.** After `alterparam` and
  `reset`, d_cosim came back with no inputs or outputs. The offset bench now
  makes both of its wake-ups in one transient, with a power-down between
  them, and the precharge bench takes its start level from the row's `at`
  list instead of a second run.
- **The loop bench finds no sampling-loop gain at ss_cold (open).** Even
  with the anchors and with nodesets at vcm, the SAMPLE operating point puts
  the transconductor's outputs and the hold pair at 0.25 V, with the
  common-mode trims off, while the wake-up transient at ss_cold holds the
  hold pair at 1.51 V all through SAMPLE. A common-mode catch (an NMOS
  follower from vcm on each output) only moved the collapsed point to
  0.59 V, so it was taken out again. The transconductor's common-mode loop
  needs more range before sample_pm and its cmfb_pm can be shown at
  ss_cold.
- **Some offset runs were voided by a time reversal in the co-simulation.**
  pd reached the logic while vdd was still ramping, and when ngspice
  rejected a step there it called Icarus with an earlier time. vdd_digital
  and pd now ramp in 50 ns, ahead of vdd, so that the logic's first edge
  comes while the analog is still dark.
- **The loop bench lost an operating point with the level shifters in.** The
  drift and tone benches drive the core's controls through the real level
  shifters from static logic levels. In the loop bench that made one of its
  twelve ac operating points fail, so there the shifters' outputs are given
  as rails, which is what they are in a static state.
- **The first drift figure was exactly zero.** It took the slope of each hold
  node over 10 us of the whole wake-up, but at 0.1 pA the node moves by tens
  of nV, below what the solver resolves, so both windows read the same. A
  zero would have passed the row. The drift bench now holds each hold node
  with a bench source in CLOSE and reads the source's current.
- **The held sources then read 10 pA per hold node.** That was ngspice's gmin
  of 1e-12 S across every junction, at 1.8 V. With gmin at 1e-15 S the
  leakage is 0.11 to 0.13 pA at ff_hot. Tighter settings move it by a few
  hundredths of a pA, which is the floor of this estimate.
- **The OTA's unity-gain frequency was never found at first.** It was taken
  as the OTA output over the summing node in the voltage-injection run,
  where the injected source sits at the output, so the ratio never fell to
  1. It is now the return ratio over the feedback factor from the loaded
  output to the summing node.
- **A wider common-mode trim in the transconductor left its false operating
  point as it was.** Trims of 0 to 1.33 uA with a smaller fixed tail left
  the loop bench's SAMPLE point at 0.4 V (tt), now with the trims fully off.
  The change was taken out.
