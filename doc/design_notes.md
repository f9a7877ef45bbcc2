# Design notes

Each entry is a failure met while designing, with its cause and the fix.
Each figure gives its view (schematic, extracted, model or flow) and the run
that made it, either beside it or once at the head of its section. A run is
named by its bench (a block bench of `benches/blocks/blocks.toml`, a bench
of `signoff/emmloop.toml`, or a deck written for the note) and, where the
text or the history tells it, by the commit that recorded it. The run
folders themselves were not kept. Where neither the text nor the repository
tells which run made a figure, the text says so.

## Error amplifier OTA

Every figure in this section is schematic, from runs made before the first
cut was recorded (52c9624). The text does not name the runs. At that commit
the block bench ea_ota_ac prints A0, the CMFB margin, the output common mode
and the auxiliary ratio, and ea_loop prints the swing.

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
  square with its heads at this width, not 260 (the run that measured the
  sheet resistance is not recorded). The degeneration is now
  2 x 38 um, which gives 0.0335 at tt.
- **The first swing figure failed under mismatch (0.25 V).** The measurement
  counted the OTA's own offset against the 1 mV error limit. The error is now
  taken from its value at zero input.

## Sequencer co-simulation

These were met in the whole-macro benches on the schematic, before the core
was drawn (recorded at 52c9624, c08937d and 722f9a5). The text does not
name the bench or corner of each run.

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

## Sequencer testbench and flow

- **The Icarus testbench found no fault in the sequencer, and three limits
  of what it can show.** cal_en and gain are taken at the third clock edge
  after pd falls, when the reset synchroniser releases, so a change within
  the first two edges still counts. The port table says so, and the
  testbench changes them only from the fifth edge. The flops are reset by
  the pd edge, so a pd high from time zero with no edge leaves every output
  unknown in Icarus until pd falls; both tests raise pd from unknown at
  10 ns. Icarus starts the flops unknown and they fall to OFF, so the
  power-up with pd low shows the logic after power-up, not the real flops'
  start state, which only the rule that pd is high while vdd_digital ramps
  covers.
- **The reference model cannot read the RTL's counts.** Icarus refuses a
  hierarchical parameter in a constant expression, so the model holds 25,
  110 and 5 cycles and the testbench fails at time zero if the RTL's
  parameters differ.
- **The platform's minimal DRC deck reported 15 density and coverage
  violations on the placed sequencer** (bench flow at ce06680, flow), one
  for each layer over the whole block. That deck holds 79 rule outputs
  against 493 in the platform's maximal one. The flow script now runs the
  kit's own DRC instead, with its main, extra and antenna rules and its
  density rules, of which the nine global ones are printed but not counted,
  as the README describes. The platform's sg13g2_maximal.lydrc, run once on
  the flow's layout at eeb48b5 (flow, a KLayout run outside the script),
  gave 15 markers, every one of them a density rule. The platform names no
  LVS deck, so `make lvs` writes only the line "LVS not supported on this
  platform", and the script does not run it.
- **Hold slack was 0.11 ns at the fast corner** (bench flow at ce06680,
  flow), just above the flow's repair margin of 0.1 ns, and setup slack at
  10 MHz was 79 ns. The script then judged setup at the slow corner and
  hold at the fast one only. It now judges both at both corners, and
  `signoff sim signoff/emmloop.toml flow` at f410512 (flow) gave a setup
  slack of 78.77 ns (slow) and 79.34 ns (fast), a hold slack of 0.363 ns
  (slow) and 0.115 ns (fast), and no marker in the kit's DRC. The run took
  4.2 minutes, 125 s for the flow on two cores and 126 s for the DRC on
  one.

## Power-down current

Figures in this section are from ff_hot unless another corner is named,
from runs recorded at d14a6cc and corrected at f40563d. Where a run holds
the core, it is extracted as in CI and the rest is schematic. The kit
cells are always the kit's schematic netlist.

- **The clock pin's buffer drew 0.73 uA of the 0.82 uA taken from
  vdd_digital in power-down.** The clock runs on at 10 MHz, and its 2 ns edges
  took the buffer's input through the middle of its range twice a cycle. A
  copy of the supply bench with each group of vdd_digital cells on a source
  of its own gave the split: the clock buffer 0.73 uA, the other four pin
  buffers 22 nA, the eight output buffers 52 nA and the level shifters
  19 nA. The clock pin now enters an OR gate with pd (sg13g2_or2_1), whose
  pull-up and pull-down stacks pd cuts, so the toggling pin meets only
  gates, and the sequencer's clock stays high in power-down.
- **The synthesized sequencer leaked 0.78 uA with pd high and its clock
  stopped,** from the operating point of its 100 kit cells alone on 1.32 V
  (a deck written for the note, schematic). The 24 flops took 0.45 uA of it
  (18.6 nA each), and the clock gate with its clock running added 0.5 uA.
  With the rest of the macro that left only a few percent of the 1 uA. The
  sequencer now has a supply of its own (vdd_seq), which a 100 um
  thick-oxide switch takes from vdd_digital and a clamp holds at vss while
  pd is high. Always-on gates hold its outputs at their OFF levels in
  power-down (cf_short high, the others low), and 32 kit decoupling cells
  sit on vdd_seq. The flops take their reset from pd alone, so a buffer and
  a delay cell on vdd_seq keep the reset on until the supply is up again.
  The block bench sequencer_supply (`make block BENCH=sequencer_supply`),
  which leaves out the cells' own load on the rail, gives the rise to 90% in
  2.7 ns at ss_cold and 1.1 ns at ff_hot, the end of the reset with vdd_seq
  at 85% and 87% of vdd_digital, a dip of 121 mV (ss_cold) and 80 mV
  (ff_hot) under a 1 mA, 0.25 pC load at every clock edge, and 30 nA from
  vdd_digital in power-down at ff_hot for the switch, the reset cells and
  the pd buffer (schematic). That edge load is the largest that a clocked
  run of the kit cells alone (a deck written for the note) drew from a fixed
  1.08 V at ss_cold (0.24 pC at the clock's falling edge, 4.6 uA on
  average).
- **ngspice stops on the kit cells whenever they switch,** with a time step
  too small, and `set ngdebug` shows every node turning NaN at that step, so
  the kit's transistor model returns NaN there. It happened at clock edges,
  at the release of the reset and during supply ramps, at tt, ss_cold and
  ff_hot. gmin, abstol, itl4 and rshunt leave the stop where it is. Tighter
  reltol, a larger trtol or chgtol, the trapezoidal rule, backward Euler and
  wire loads only move it to another edge. The kit cells are therefore
  simulated only where they stay still. The supply bench runs a second
  macro, with the synthesized cells as its sequencer, that stays powered
  down from its power-up, beside the co-simulated macro that wakes up for
  the active current. The wake-up of the switched sequencer runs with the
  co-simulated logic only, so the reset of the real flops at a wake-up is
  shown by the block bench's supply and reset timing, not on the flops
  themselves. A later review deck of the digital part alone (schematic, pd
  buffer, clock gate, switch, the synthesized cells with their reset,
  isolation gates and level shifters) ran through the supply ramp, the reset
  release and a rising clock edge at ss_cold without stopping, in 8.8
  minutes for 395 ns, so a block-level wake-up on the kit cells is possible.
  That deck found the faults R20 to R23 of the design review.
- **The power-down current after a wake-up falls for tens of
  microseconds.** The co-simulated macro of the supply bench, run on into
  power-down in a longer copy of the deck, drew from vdd 88 nA 6.5 to
  9.5 us after pd rose, 22 nA at 21.5 to 24.5 us and 9.9 nA at 58.5 to
  61.5 us, against 6.6 nA in the macro that stays powered down from its
  power-up, while vdd_digital stayed at 73 nA throughout. The supply bench
  takes pd_ua from the macro powered down from its power-up, the state
  to which the current after a wake-up falls, and prints pd_early_ua from
  the 3 us before its window to show that it has settled. The longer copy
  is not kept, so the datasheet gives no figure for the current after a
  wake-up.

## Bias, level shifters and feedback amplifier

Every figure in this section is schematic, from the first cut (recorded at
c08937d). The text does not name the runs. The benches that print these
figures are bias (vcm and the bias current), the block bench level_shift
(the leakage) and the block bench fbamp_ac (the margin). A figure without a
corner has none recorded.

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

Every figure in this section is schematic, from the first cut (recorded at
c08937d). The text does not name the runs. The block bench ost prints the
transconductor's Gm and common-mode error, and the block bench hold_switch
the hold-node leakage. The runs behind the offset sigmas (bench and sample
count) and the common-mode kick are not recorded.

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

Entries recorded at c08937d, 9244749, 5e8de6d and d277a4f were met before
the core was drawn, so their benches ran the schematic. Those recorded at
3c2c44b came after the drawn core was simulated extracted in the macro's
benches (0ac56e2), and the text does not say whether they ran extracted or
with `--schematic`.

- **The Cartesian loop was open in every operating point.** The bench's 50 ns
  delay was an ideal transmission line, which ngspice leaves open at DC, so
  the ac loop bench saw a loop gain far below the real one. The delay is now
  a four-section LC line of 50 Ohm, which passes DC.
- **The loop bench found a false operating point in SAMPLE,** with the hold
  pair near 0.4 V where the wake-up transient holds it at 1.66 V (loop and
  wakeup benches, schematic, corner not recorded). The hold
  pair rests on the transconductor's weak common-mode loop, whose range is
  small. Nodesets alone made the operating point fail. The first cut
  anchored each hold node to vcm through 1 GOhm. The anchors are gone now:
  the point was the transient fallback's unfinished ramp (see Operating
  points below).
- **The wake-up run stopped with a time step too small at 22.7 us** at
  reltol = 1e-4 (wakeup bench, schematic, corner not recorded). At reltol =
  1e-3 it completes, in 2 minutes instead of 8.
- **The second run of a deck lost its sequencer.** After `alterparam` and
  `reset`, d_cosim came back with no inputs or outputs. The offset bench now
  makes both of its wake-ups in one transient, with a power-down between
  them, and the precharge bench takes its start level from the row's `at`
  list instead of a second run.
- **The loop bench found no sampling-loop gain at ss_cold** (loop and wakeup
  benches, schematic, recorded at 9244749). Even with the anchors and with
  nodesets at vcm, the SAMPLE operating point puts the transconductor's
  outputs and the hold pair at 0.25 V, with the common-mode trims off, while
  the wake-up transient at ss_cold holds the hold pair at 1.51 V all through
  SAMPLE. A common-mode catch (an NMOS follower from vcm on each output)
  only moved the collapsed point to 0.59 V (view not recorded, 3c2c44b), so
  it was taken out again. The collapsed point turned out to be the
  fallback's unfinished ramp, not a second state (see Operating points
  below), and the transconductor is unchanged.
- **Some offset runs were voided by a time reversal in the co-simulation.**
  pd reached the logic while vdd was still ramping, and when ngspice
  rejected a step there it called Icarus with an earlier time. vdd_digital
  and pd now ramp in 50 ns, ahead of vdd, so that the logic's first edge
  comes while the analog is still dark.
- **The loop bench lost an operating point with the level shifters in.** The
  drift and tone benches drive the core's controls through the real level
  shifters from static logic levels. In the loop bench (schematic, 5e8de6d)
  that made one of its twelve ac operating points fail, so the first cut
  gave the shifters' outputs as rails. With the ramped transient points
  below, every point converges with the shifters in, and the loop bench uses
  them.
- **The first drift figure was exactly zero.** It took the slope of each hold
  node over 10 us of the whole wake-up, but at 0.1 pA the node moves by tens
  of nV, below what the solver resolves, so both windows read the same. A
  zero would have passed the row. The drift bench now holds each hold node
  with a bench source in CLOSE and reads the source's current.
- **The held sources then read 10 pA per hold node.** That was ngspice's
  gmin of 1e-12 S across every junction, at 1.8 V. With gmin at 1e-15 S the
  leakage is 0.11 to 0.13 pA at ff_hot (drift bench, schematic, d277a4f).
  Tighter settings move it by a few hundredths of a pA, which is the floor
  of this estimate.
- **The OTA's unity-gain frequency was never found at first.** It was taken
  as the OTA output over the summing node in the voltage-injection run,
  where the injected source sits at the output, so the ratio never fell to
  1. It is now the return ratio over the feedback factor from the loaded
  output to the summing node.
- **A wider common-mode trim in the transconductor left its false operating
  point as it was.** Trims of 0 to 1.33 uA with a smaller fixed tail left
  the loop bench's SAMPLE point at 0.4 V (tt, schematic, d277a4f), now with
  the trims fully off.
  The change was taken out.

## Operating points

The entries of this section were recorded at e7c83ea, 3c2c44b and ad846af,
after the drawn core was simulated extracted in the macro's benches. The
text names the bench of most figures but not whether the run was extracted
or schematic, except where it says so.

- **The operating points of the whole core fell back to a transient one.**
  gmin stepping stopped on singular nodes inside the rppd segments (the
  r3_cmc model's internal nodes, and mid-nodes such as rin_p3 and aux_mid),
  and source stepping then failed too. The simulator options now add 1e-15 S
  from every node to ground (rshunt). With it the feedback amplifier's bench
  converges at tt through source stepping. The extra current on a hold node
  at 1.8 V is under 2 fA (worked from 1e-15 S), against 0.1 to 0.9 pA of
  junction leakage (run not recorded). The loop, drift and tone benches
  still did not converge by Newton.
- **Nodesets did not bring Newton through.** With every node's settled
  value from one corner, Newton converged in about a second at that corner
  (CLOSE at tt, SAMPLE at ss_cold), and failed at the others. Partial or
  vdd-scaled sets failed everywhere, because the bias start-up, the OTA,
  the feedback network and the transconductor all have to be close at
  once.
- **The transient fallback's default point was unfinished.** It runs 10 us
  from a supply step. The transconductor's common-mode loop recharges the
  hold pair from 0 V at about 13 mV/us, so SAMPLE at ss_cold stopped with
  the pair at 0.245 V, and at tt at 0.33 V (loop bench). This was the
  collapsed point of the first cut. A 300 us transient gives 1.460 and
  1.562 V (common mode 1.511 V, as in the wake-up), and Newton started
  there stays within 1 uV, so that is the true point (the run of the
  300 us transient is not recorded). The block bench ost now shows both starts,
  from 0 V and from vdd, ending within 0.04 mV of each other at every
  corner. The loop bench takes each point from a transient with the
  supplies ramped in 5 us (`optran`, 15 us in CLOSE and 250 us in SAMPLE)
  and prints how far the main nodes still move (settle_close_mv,
  settle_sample_mv, at most 0.012 mV in a loop bench run recorded at
  3c2c44b, view not recorded): first in a short transient from the
  point, now between two points of the same state 10 us apart (see Run
  time).
- **The fallback without a ramp stopped on a time step too small,** in
  SAMPLE with the transmission-gate switch and in CLOSE at step 1, at a
  level-shifter node. The 5 us ramp cured both. The settling transient's
  own point needed steps of 50 ns instead of 200 ns at ff_hot.
- **The drift bench's point could not be taken with gmin at 1e-15 S,** and
  `.ic` on the floating hold pair was ignored by the fallback. The drift
  and tone benches now start from zero with ramped supplies, settle for
  15 to 20 us, and print settle_mv. In tone and the loop bench's CLOSE the
  precharge switch stays on to hold the pair at vcm, as after a
  calibration with no offset.
- **The first settling figure read exactly 0.** In ngspice's control
  language `$node[0]` picks an element of a variable's list, not the
  vector's first sample. The node is copied into a vector first.

- **The feedback amplifier's sign-off bench read a loop gain of -56 dB at
  ss_cold.** Newton failed there (its first iterate from the all-off start
  is NaN at -40 C, and gmin and source stepping restart from the same
  point), and the transient fallback could not settle the 1 GH and 1 F pair
  that broke each loop, so the input pair's gate sat at 1.6 mV (fbamp bench,
  ad846af, view not recorded). The loops
  are now broken by voltage and current injection, which leave the
  operating point alone, and the differential and common-mode injections
  run together (within 0.01 degrees of separate runs, fbamp bench, view not
  recorded).
- **With Cf in, each point of that bench took about 12 minutes at ss_cold**
  (fbamp bench, ad846af, view not recorded), because the fallback must run
  300 us past Rf and Cf (40 us) for the error amplifier's output to settle.
  The bench now holds the error amplifier with Cf out and shorted, as in
  SAMPLE, where the amplifier carries the demodulator's offset into the
  null, and each point comes from a short transient with ramped supplies
  (see Run time). Its load, Rfb into the summing node, is the same in both
  states.
- **That transient stopped at its first time point at some gain steps**
  (tt step 1, ff_hot step 3) on the pd level shifter's thin-oxide node,
  with steps of 50 ns, a longer ramp, or trapezoidal integration. Steps of
  20 ns pass. Nodesets, which the fallback cannot use, were removed.

### Soft start of the loop benches

The loop and loop_sign benches take every operating point from optran's
transient from zero without its ramp. The supply sources start at their full
values, and vdd reaches the core through a soft start in loop_core.spice: two
RC sections of 0.7 us, each buffered by a unity-gain controlled source. The
logic levels and vdd_digital are therefore up before vdd rises, as in a
wake-up. The sections carry no current, so the operating point and the ac
runs see vdd exactly, and after 15 us vdd is within 40 nV of its final value.

With the OTA outputs left free and the feedback amplifier's strings opened at
their inputs, optran's 5 us ramp stalled at Cartesian step 1 at tt (no result
after 2.5 minutes of CPU, against 26 s for the same point with the soft
start). The order in which the supplies come up decides it:

- **Every source ramped together.** A plain transient of the step 1 point
  with every independent source ramped in 5 us stopped on a time step too
  small at 2.09 us, at xshift.xpd.inb. vdd was at 1.38 V there and
  vdd_digital at 0.50 V, below the threshold of the shifters' thick-oxide
  pull-downs. Earlier, with vdd at 0.96 V, pd_h had stood at 0.86 V, so the
  pd shifter had come up in power-down.
- **Every supply stepped.** optran without a ramp passed step 1, but the
  whole bench then stalled at step 2 (no result after 9 minutes, against 10
  to 15 s for each earlier point). A plain transient of step 2 from the same
  step stopped at its first time point at the same node.
- **Logic first.** With vdd_digital and the logic levels at full value from
  the start and vdd ramped alone, the plain transients of steps 1 and 2 ran
  in about 20 s and were settled by 6 us.

Two other starts stalled at step 1 or 2 at tt. The first drove the logic
from B-sources under optran's ramp. The second continued with optran from
the end of a plain transient, but optran evaluates time-dependent sources at
time 0, so a ramped supply read 0 V there, and after an `alter` to its final
value the point did not finish within 2 minutes. The release's circuit lacks
the feedback amplifier's power-down switches, whose gates load pd_h and
pd_hb. That is the likely reason it converged with the ramp, but it was not
tested.

The table gives the loop bench with the soft start (`signoff sim` of loop at
each corner, extracted core with the level shifters, bias and feedback
amplifier as schematics, at the commit that brings the soft start). On the
release's circuit (ea_ota, fbamp and the ea layout of 6637a69) the soft start
gives every figure of the ramped bench to the printed digits at all three
corners, and only the settling rows move (15 to 17 nV in CLOSE against about
1 nV). On the present circuit every point converges at every corner, and its
figures are the first three columns.

| Figure | tt | ss_cold | ff_hot | tt, release | ss_cold, release | ff_hot, release |
|---|---|---|---|---|---|---|
| ea_pm_deg | 75.53 | 75.283 | 75.379 | 75.529 | 75.283 | 75.379 |
| ugb_mhz | 80.755 | 73.288 | 89.823 | 80.292 | 72.856 | 89.304 |
| cmfb_pm_deg | 86.066 | 86.656 | 84.7 | 86.066 | 86.656 | 85.025 |
| sample_pm_deg | 88.885 | 88.832 | 88.951 | 88.874 | 88.822 | 88.939 |
| loop_pm_deg | 74.597 | 76.782 | 71.783 | 74.623 | 76.795 | 71.817 |
| loop_step3_khz | 442.87 | 370.92 | 537.59 | 442.9 | 371.14 | 537.57 |
| settle_close_mv | 1.52e-05 | 1.64e-05 | 1.44e-05 | 1.51e-05 | 1.71e-05 | 1.47e-05 |
| settle_sample_mv | 1.6e-06 | 1.752e-04 | 2e-07 | 3e-07 | 1.769e-04 | 3e-07 |
| run time, minutes | 4.0 | 4.3 | 4.7 | 4.0 | 3.4 | 3.7 |

Two variants of the present circuit, which were not committed, also
converged at all ten points at every corner with the soft start, in 3.2 to
4.1 minutes a corner. The first adds the matching switch at the output end of
each string (attempt 4 of Power-down through the pins, whose step 3 stalled
at ff_hot with the ramp), and gives loop_pm_deg of 74.52, 76.704 and 71.692
degrees at tt, ss_cold and ff_hot. The second lengthens the input segments
XRP1 and XRN1 by 0.54 um to 106.45 um, and gives 74.677, 76.856 and 71.878
degrees.

The run times were taken beside other runs on the same machine. The ramped
bench took 6.5, 24.4 and 7.5 minutes on the release's circuit in the same
session. loop_sign reads -93.28 at tt with the soft start, and -3.2e-14
with the planted fault that turns the Cartesian loop positive, so the fault
still fails its row.

The feedback amplifier's bench keeps optran's own 3 us ramp. The same soft
start there, with two sections of 0.3 us so that vdd settles within its 6 us
points, stopped every point on a time step too small at tt, ss_cold and
ff_hot (fbamp, at the commit that tried it and the one that took it out
again). With the ramp, the bench converges at every step of the present
circuit: fbamp_pm_deg 86.45 degrees at tt and 83.43 degrees at ff_hot
(`signoff sim signoff/emmloop.toml fbamp`, level shifters, bias and feedback
amplifier as schematics, extracted ea).

## Hold switch as a transmission gate

- **Hold-node leakage rose to 0.67 pA per node at ff_hot** (block bench
  hold_switch, schematic, e7c83ea). The
  PMOS of the transmission gate sits in an n-well tied to vcm, so on the
  node held 0.15 V above vcm its drain junction is 0.15 V forward-biased
  at 85 C. The plan's 0.3 pA per node is missed, but the drift row counts
  the sum of both nodes against 500 uV, which allows 1.48 pA. The
  hold_switch configuration holds that sum on the extracted cell (0.89 pA
  at ff_hot, `signoff run signoff/hold_switch.toml`, extracted).

## Layout

The rule names are from the kit's DRC run by each drawn cell's own
configuration (`signoff run signoff/ea.toml` and so on), and the LVS and
capacitance figures from its LVS and extraction, recorded at e7c83ea.

- **Magic gave a shorted dummy its node's whole Metal1 area as junction
  area** (as = 7.57 um2 and ps = 94.5 um on a 0.4 um dummy), which raised
  the extracted hold-node leakage from 0.67 to 0.95 pA (extracted
  hold_switch at ff_hot, bench not recorded). Every strip on a hold node now
  climbs to Metal2 right at its end, which leaves 0.81 pA on the worst node.
- **NBL.a failed where an ntap1 partly overlapped a wide n-well.** The DRC
  deck grows its own buried layer under wide wells, and the union with the
  tap's left notches. The tap strip now runs along a whole side of the
  well.
- **TGO.b and TGO.e failed at guard rings and between close PMOS.** The
  device boxes now include the thick-oxide marks that the script draws,
  and each half of the hold switch has one thick-oxide mark.
- **M1.d, M2.d and M4.d failed on single via stacks,** whose pads are
  under the minimum area. Stacks have two rows or columns, and Metal4 pads
  are 0.4 um.
- **Same-net risers of the hold switch's NMOS and PMOS were 0.4 um apart**
  (M2.b, M3.b, V2.b). Each PMOS now sits directly over its NMOS twin.
- **LU.a failed in the transconductor,** whose 20 um PMOS fingers left
  diffusion more than 20 um from an n-tie. Every PMOS row has a second
  ntap strip.
- **ea's LVS saw 46 nets against 44.** The Cf top plates were drawn on
  nets of their own names. They were renamed to the switch nets.
- **ea's LVS failed on the schematic's wire-estimate capacitors,** which the
  checker refuses as ideal elements. A drawn cell gets its wiring from
  extraction, so the estimates left ea and ea_ota. The extraction (ea,
  extracted) gives far more than they estimated: 116 to 133 fF on the
  summing nodes and 114 to 151 fF on the folding nodes and tail, against 10
  to 20 fF.
- **One 20 pF Cf plate exceeds the kit's largest MIM (MIM.g).** Each Cf is
  four 5 pF units, in common centroid with the other side's.

## Behavioural model

- **The bench loop's power amplifier expanded its negative half-waves.** Its
  cubic was written as `x**3`, and ngspice's `**` (like its `pow`) takes the
  magnitude of a negative base, so the compression term had the sign of an
  even function. The model's two-tone test showed it: second-order products
  at f2 - f1 and f1 + f2 at -26 dBc and third-order products near -73 dBc,
  with the loop open (model bench's two-tone deck, model, 9b93e95). The
  cube is now `x` times `x**2`, and the open-loop IMD3 is -31 dBc at tt
  (same deck, model), as a cubic with its 1 dB point at full scale gives.
  Every bench with the bench loop changed with it. The operating
  points and the small-signal figures did not, since the slope at zero is
  the same, but the tone bench's full-scale figures were taken again in the
  sign-off run.
- **The planted positive-loop fault was no longer caught.** With the power
  amplifier's cubic fixed, the faulted loop bench stopped on a time step too
  small in the operating points of Cartesian steps 1 and 3, so it printed
  nothing and row loop_sign had no value, although its own step-0 point had
  run. The row now takes its figure from a bench of its own, loop_sign,
  which runs only that point (the same 15 us ramped transient and ac sweep),
  and the fault reruns only that bench.
- **The error amplifier's characterisation deck took 3 minutes 45 seconds at
  tt** (model bench, extracted ea, 9b93e95). Six copies of the extracted ea
  in one deck needed dynamic gmin stepping for their operating point (54 s),
  and each of three ac sweeps repeated it. The overdriven copies (tail
  current, output range) now run in their own deck with one operating point
  (11 s), and the balanced copies in one sweep of one point a decade plus
  one sweep around the crossing (26 s).
- **The transistor wake-up in the model bench found no kit buffers.** The
  netlist that signoff hands a command holds only the listed cells, while a
  deck bench also gets the kit cells that it uses. The model bench includes
  the kit's standard-cell netlist ahead of the top level.
- **A one-point ac sweep gave scalars.** Indexing them failed in ngspice, so
  the step deck reads each gain without an index.
- **The model's hold nodes leaked through the open sampling switch.** Each
  open switch carried g_off (1 pS) besides a fixed g_leak of 1 pS, where
  the extracted hold switch leaks 0.043 pA for both nodes at a 0.3 V split
  at tt, that is 0.14 pS a node (benches/cells/hold_switch.sp in the model
  bench). The open sampling switch now has no conductance in the model,
  because the block bench's leakage already holds it, and g_leak comes from
  that bench at each corner.
- **r_cfsh from the network's admittance came out at 85 Ohm.** With Cf
  connected and shorted, the branch impedance at 10 Hz less r_cfon gave
  85 Ohm at tt, because r_cfon is the 1 MHz real part of the Cf branch
  (1557 Ohm), not the connect switch alone. Probed at Cf's switched plate at
  10 Hz, the connect switch is 282 Ohm and the short 1361 Ohm. ea.sp now
  takes r_cfsh from the plate, and r_cfon stays the 1 MHz value that the
  model's closed-loop figures have always used.
- **The model's hold pair was 12.0% short at ff_hot** (-90.2 mV against
  -102.5 mV at HOLD entry, and 2.75 us against 3.25 us to 90% in SAMPLE,
  model bench at 42a71a7, model against extracted core). The error
  amplifier's decks drew ib through a resistor sized for 10 uA, which gave
  10.2 uA at ff_hot, where the bias block gives 13.4 uA. The auxiliary
  ratio falls as the main pair's current rises, so the decks read 0.0375
  instead of the macro's 0.0331, and the model's sampling loop settled to
  a smaller hold pair, faster. The transconductor's decks (an ideal 10 uA
  through a mirror) and the feedback amplifier's (an ideal 10 uA sink) had
  the same flaw. Every deck now hangs its block on the sink of a powered-up
  copy of the bias block that feeds it in the macro
  (`benches/model/bias_harness.spice`). At c62c6bd the model bench gives
  aux_ratio 0.0331, model_hold 0.14% and model_hold_rise 3.1% at ff_hot
  (model against extracted core).
- **The feedback amplifier's deck read its bias 12% high at ss_cold.** With
  a bias block in each of its four copies, the operating point failed gmin
  and source stepping at tt and ss_cold, and ngspice fell back to a
  pseudo-transient that ended before the bias block's nodes had settled.
  The deck printed 8.48 uA into ib where the block gives 7.59 uA (model
  bench at 4985dd2, schematic fbamp and bias), and 10.34 uA against
  10.05 uA at tt. One copy alone converged at once. The deck now sets the
  bias block's nodes near their operating point, the four copies converge
  without stepping, and the model bench fails a block run whose log shows
  the pseudo-transient fallback.

## Run time

- **Precharge and offset runs at ss_cold stopped on a time reversal in the
  co-simulation** (at 29 and 30 ns, precharge and offset benches at
  ss_cold, 94525cc, view not recorded). cal_en and pd were high from the
  start, so their input buffers switched while vdd_digital ramped, and
  ngspice rejected a step there after Icarus had moved on. Both pins now
  rise as clean edges (cal_en at 100 ns, pd at 150 ns) after vdd_digital
  has settled and before vdd ramps from 200 ns, and the clock starts at
  1.3 us, after vdd has settled.

- **The extracted wake-up at ss_cold took 13.4 minutes** (wakeup bench,
  extracted core, e7c83ea). With the
  sequencer's d_cosim in the circuit, ngspice cuts trtol from 7 to 1 for
  every device, and the time step follows. `set xtrtol=7` in the
  simulator's start-up keeps the default, and the same run took 5.3
  minutes with wake_us, residual_uv and keyup_peak_mv equal to four
  digits (15.564 us, 33.4 uV, 4.29 mV).

- **The whole run of `make test` on a clean clone passed an hour, against
  the 30 minutes aimed at** (extracted core, recorded at ce06680; the commit
  of the clone is not recorded). Its longest single runs are the loop
  bench at ss_cold (over 45 minutes on one core, four SAMPLE points of
  250 us transients) and the feedback amplifier's bench at ss_cold (about
  50 minutes, sixteen points of 20 us transients in 10 ns steps). Both take
  their points from transients only because Newton fails on the whole
  core. The 31 co-simulated offset runs took about 20 minutes on 8 cores.

- **The run on the clean clone failed after 7122 s, and the part of its
  log that was kept does not name the failing check** (recorded at
  ce06680; the commit of the clone is not recorded). Rerun alone, the
  planted fault's loop bench at tt (the Cartesian loop made positive) was
  still on its first CLOSE point after 17 minutes (loop bench with the
  planted fault, view not recorded). With the trapezoidal
  rule the core rang at the rails. With Gear integration the same point
  took 17 s, and the whole faulted bench 4 minutes. The loop bench now
  uses Gear. The points of the correct loop moved by less than 10 uV.
- **The loop bench took 29 minutes at ss_cold beside three other runs**
  (signoff sim, extracted core), of which the SAMPLE state took 22 (four 250
  us points at 3.4 minutes each, and a settling check of 8.5 minutes that
  ran its own point in 50 ns steps and a transient after it). The sampling
  loop and the transconductor's common mode are now injected in the same two
  runs, and the settling check compares two points of each state that are
  already taken, one 10 us longer than the other. The bench now takes 13.5
  minutes at ss_cold and 4.5 minutes at ff_hot beside other runs, with
  ea_pm_deg, ugb_mhz, the Cartesian margins and sample_pm_deg within 0.05
  degree or 0.1% of the earlier run. The joint injection moves ost_cm_pm_deg
  by 1.0 to 1.9 degrees (87.7 against 89.6 degrees at ss_cold), and the
  check gives the same 0.011 mV at ss_cold as the transient did.
- **Each point of the feedback amplifier's bench took 126 s at ss_cold**
  (fbamp bench, extracted ea, one point run alone, ce06680). A
  ramp of 3 us and 3 us to settle gives the same point within 1 nV in
  45 s, where 2 us and 2 us left 0.7 mV. The whole bench took 14 minutes
  at ss_cold beside other runs, with the same smallest margin as before
  (88.9 degrees), and passed every step at tt and ff_hot.

- **After these cuts, `.ci/run` on a clean clone took 28.2 minutes on 8
  cores** (extracted core, recorded at 4aacca0), with the macro's spec group
  at 1454 s and its planted faults at 220 s, beside the four cell
  configurations. The loop and feedback amplifier benches at ss_cold still
  start only after the first offset runs, so they end the spec group.

- **The supply bench takes 12 to 14 minutes a corner, against about 4
  before.** The second macro brings 1,192 kit-cell transistors and a second
  analog core, so the deck holds about four times the transistors of the
  co-simulated macro alone, and ngspice evaluates every one of them at
  every step of the 18.5 us run, although the kit cells sit unpowered.
  `signoff sim` of the bench alone took 12.3 minutes at tt, and 13.9
  minutes at ff_hot in a clean clone (supply bench, extracted core,
  e0150b5). The bench now comes right after the
  model bench in the configuration, so that both of its runs start early in
  CI. The kit cells cannot share a
  shorter transient of their own, because the co-simulated sequencer allows
  one transient in the deck.

## Offset correction range

- **The clean-clone CI run grew to 51.6 minutes** (at d14a6cc, with two
  other jobs on the machine). The new supply bench takes 12 to 14 minutes a
  corner, the model bench about 4 minutes a corner (three of them in its
  transistor wake-up), and the planted positive-loop fault reran the whole
  loop bench for 17 minutes before it failed. With loop_sign on a bench of
  its own the fault check takes 26 s, and the loop, fbamp, model and supply
  benches are listed first so that their slow corners start at once. The
  next clean-clone run (02705f5) took 32.7 minutes on 8 cores, 1918 s of
  it in the macro's spec check.

`make offset-range` swept the baseband source's offset on the whole macro's
wake-up at tt, with the drawn core extracted as in CI, on the circuit of
1b69bd3, where this sweep was recorded. It made 24 runs in
13 rounds and took 43 minutes on 2 cores. No run failed to simulate. The
page that it writes gives every point. The wakeup bench takes the offset as
its parameter added_offset, which is zero in CI, and its run at tt with the
parameter in place gave the CI figures again (15.364 uV and 15.42 us).

- **The residual leaves its 1 mV limit at +41 mV and -51 mV of source
  offset,** against the +-20 mV planned, so the plan's range is covered
  twice over and nothing was changed. At both edges the hold pair sits
  about 0.76 V apart, with its upper node near 2.13 V, and it was still
  moving by 7 to 12 mV in the last microsecond of SAMPLE. The hold voltage
  needed for each millivolt of offset rose from 15 mV near the null to
  37 mV at the edges, so the auxiliary pair's correction per volt had
  fallen to about 40% of its small-signal value, and the sampling loop
  slowed with it. The hold pair is at zero near -5 mV of source offset,
  because the null also carries the demodulator's 5 mV, which puts the
  range off centre.
- **The key-up peak grows with the offset,** from 2.4 mV at -8 mV of
  source offset to 28 mV at the edges (input-referred, after ready).
  It has no limit, and every point within the range woke in 15.93 us or
  less.
- **At three corners the null ranges are -50 to +40 mV (tt), -41 to +31 mV
  (ss_cold) and -59 to +49 mV (ff_hot) of source offset** (`make
  offset-range` at ac26015, extracted core, 21 to 25 runs a corner). ss_cold
  is narrowest, because its sampling loop is slowest (R29) and the residual
  at +32 mV is 1.2 mV. The key-up now has its 1 mV row, and it holds only
  within a few mV of the offset at which the hold pair stays near zero (-3
  to -6 mV of source offset), so the full range is that sliver at tt and
  ff_hot and empty at ss_cold, where the best point gave 1.01 mV.

## Crossed corners

The block benches ran once at six crossings of the specification's ranges
(`make crossed`, recorded at 2959627, every block from its schematic,
because the crossed configuration names no layout):
slow and cold at 3.6 V with 1.08 V logic, fast and hot at 3.0 V, slow
transistors with fast passives and the reverse, and both skewed corners. No
block stopped working, and no block figure crossed what its budget needs
at a crossing where it held at the locked corners. The last column is from
the same block benches at tt, ss_cold and ff_hot (schematic), in runs that
are not recorded otherwise.

| bench | figure | worst at a crossing | locked corners |
|---|---|---|---|
| ea_ota_ac | A0, UGB with Cf out | 67.9 dB, 111 MHz (fast_hot_low) | 68.3 dB, 114 MHz |
| ea_ota_ac | auxiliary ratio | 0.0294 (slow_cold_high) | 0.0301 to 0.0374 |
| ea_loop | phase margin | 73.2 deg (slow_mos_fast_rc) | 72.6 deg |
| ost | Gm | 3.61 uS (fast_mos_slow_rc) | 3.66 to 4.34 uS |
| level_shift | worst delay | 1.45 ns (slow_mos_fast_rc) | 1.45 ns |
| fbamp_ac | phase margin | 63.9 deg (fast_hot_low) | 64.3 deg |
| fbamp_ac | step 3 error | 0.021 dB (slow_mos_fast_rc) | 0.003 dB |
| bias | start-up | 0.130 us (fast_mos_slow_rc) | 0.124 us |
| bias | vcm offset | -11.9 mV (slow_cold_high) | -4.5 to 1.9 mV |

Three findings are kept here because they hold at the locked corners too:

- **A hold node held 0.3 V above vcm leaks 22.6 pA at 85 C** (block bench
  hold_switch, ff_hot and both hot crossings), against 0.13 to 0.18 pA on
  the node 0.3 V below. The PMOS drain junction to its vcm well is then
  0.3 V forward-biased. That is twice the edge of the correction range
  (0.15 V a node, 0.3 V differential), where the drift row is judged and
  met, but the leakage grows about tenfold for each 70 mV beyond it.
- **The block bench's precharge from a rail takes 2.8 us at ss_cold,**
  past the 2.5 us of BIAS, behind the bench's 10 kOhm reference. The
  macro's reference buffer measures 2.8 to 3.5 kOhm (bias bench,
  schematic), and the precharge row
  of the whole macro is met at every corner from both rails.
- **The sampling time constant reaches 1.8 us at ss_cold and
  slow_cold_high** (worked from the block benches' Gm 3.66 to 3.70 uS and
  ratio 0.0294 to 0.0301, schematic), against
  1.25 to 1.75 us planned. SAMPLE still holds about 6 time constants, and
  the wakeup and offset rows are met at ss_cold.

## Repairs of the release

- **The drift bench read 939 uV at ff_hot once it took the wake-up's own
  state** (command bench drift, extracted core, before the common-mode
  repair). The wake-up left the hold pair 54.8 mV above vcm, the high node
  leaked 2.15 pA against 0.10 pA on the low one, and the extracted ea gave
  k = 0.0375 with 18.16 pF of hold capacitance, where the old bench had
  placed the pair at vcm with k = 1/30 and 20 pF. The fix is in the
  transconductor (next note). With it the same bench gave 333 uV, with the
  common mode 3.2 mV below vcm.
- **The held common mode was 38 to 57 mV above vcm** (wakeup, extracted
  core). The transconductor's trims of 0.33 uA gave its common-mode loop
  about 1.9 uS into 21 pF, a time constant of about 11 us, and the drawn
  tails (two 4.4 um fingers against a 6 um reference finger) were about
  100 nA short, which needed 50 mV of common-mode error to make up.
  The trims now carry 1.5 uA of each 3.5 uA tail, every copy of the
  reference is built from the same 3 um unit finger, and the output
  capacitors are 2 pF. The loop crosses at 51 to 54 kHz with about 80
  degrees of margin with the switch open (run not recorded), and the
  wake-up leaves the pair 0.9 mV (tt) to 3.2 mV (ss_cold, ff_hot) from vcm
  (wakeup, extracted core). A first cut with 1.5 um fingers at 30 um
  length doubled the cell's area. The hold pair now charges from 0 V at
  45 to 96 mV/us, against 13 mV/us before (run not recorded).
- **The feedback amplifier's string carried 1.54 uA a side into the
  demodulator pins in power-down** (supply bench at ff_hot, baseband common
  mode 0.2 V above the demodulator's, with Rf already opened). A
  transmission gate at each end of each string, open in power-down, was
  tried. The switches' 140 Ohm moved step 3 by 0.007 dB, which end segments
  0.54 um shorter took back to 0.002 dB or less (run not recorded). The
  power-down current with every pin counted fell from 6.27 uA to 0.092 uA,
  with Rf switched at the time. Only the switch at the input end is in now,
  with the input segment shortened by its 140 Ohm (Power-down through the
  pins).
- **With the OTA outputs left free, the power-down bench read 0.97 uA**
  (supply at ff_hot, baseband 0.2 V above the demodulator). The outputs
  charge towards the baseband's common mode through Rf with a time
  constant of about 10 us, which drew 0.42 uA a baseband pin in the
  window 4 to 7 us after the supplies came up, and 0.65 uA before it. A
  long sleep leaves the outputs at that level, so a bench switch held them
  there for the first 2 us and let go. The same run then read 0.130 uA,
  0.002 uA of it from the baseband pins. The outputs are free in the
  final core, and the bench switch is in the power-down deck.
- **The active supply deck stopped at 1.69 us with pd released at
  1.5 us,** on a time step too small (supply bench at tt, view not
  recorded). The same release at 2 us, as in the
  wakeup bench, runs clean.
- **Rf's power-down switch made the closed core's transient operating
  points fail** (loop bench, CLOSE points). A transmission gate of 4 um and
  8 um at Rf's output end gave time steps too small with every node NaN at
  ff_hot (trouble reported at the pd level shifter). At 1 um and 2 um it
  passed ff_hot on the schematic, but the extracted core's first CLOSE
  point at ss_cold still ran past 10 minutes, against about 1 minute in
  the release. The same point converged in seconds with the switch
  removed, and a switch in the middle of Rf or of one device type alone
  failed like the first. The switch is gone.
- **Nodesets on the hold pair did not shorten the loop bench's SAMPLE
  points** (tt, extracted core). With the supplies ramped from zero, the
  pair at vdd/2 discharged through the switch's junctions, and 40 us left
  it 539 mV low and still moving 207 mV in 10 us. With the faster
  common-mode loop the points start from zero again and run 80 and 90 us
  instead of 250 and 260 us.

- **The drift bench stopped on its ea deck** (drift at ff_hot, extracted
  core, after the model's decks gained a probe of Cf's switched plate). The
  deck now holds a placeholder for the plate's net, which the model bench
  fills from the netlist, and the drift bench read the file raw, so ngspice
  found no such vector. The drift bench now takes the deck from the same
  function as the model bench, and gave 296 uV at ff_hot in the clean-clone
  run of ba2cfb5, with k = 0.0331 from the ea deck biased by the bias block.

### Power-down through the pins

The supply bench counts both supplies and every pin source in power-down,
each pin through 1 kOhm, with the baseband common mode 0.2 V above and below
the demodulator's vdd/2 (supply at ff_hot, extracted core). Every attempt to
open the DC paths from the signal pins stalled some of the loop bench's
transient operating points, until the bench's start-up was mended.

- **Attempt 1, Rf switched at its output end (4 um and 8 um) and the
  feedback amplifier's strings switched at both ends:** 0.092 uA, but the
  loop bench's CLOSE points failed at ff_hot (time step too small, every
  node NaN).
- **Attempt 2, Rf switched with 1 um and 2 um:** the first CLOSE point at
  ss_cold ran past 10 minutes on the extracted core, against about
  1 minute in the release.
- **Attempt 3, OTA outputs left free and the strings switched:** 0.130 uA,
  and the CLOSE points passed at ss_cold, but in the clean-clone run the
  first CLOSE point at tt and one of eight at ff_hot failed, with trouble
  reported at the pd level shifter. The same tt point with the release's
  feedback amplifier converged in 45 s. This attempt also had the resized
  OTA of Error amplifier current in.
- **Attempt 4, OTA outputs left free and the strings switched, with the
  release's OTA sizes:** the first CLOSE point converged at tt, ss_cold and
  ff_hot in 44 s to 2.2 minutes, and the whole loop bench at tt, but the
  Cartesian point at step 3 stalled at ff_hot (no progress in 8 minutes,
  against about 1 minute for each other point). At ss_cold the same point
  had run 3.5 minutes, against about 1.5 minutes for the others, when it
  was stopped (loop, extracted core, runs not kept).
- **Attempt 5, as attempt 4 with the switch at the output end of each
  string left out:** the step 3 point converged at ff_hot in 53 s, but
  Cartesian step 1 then stalled at tt (loop, extracted core, runs not
  kept).

The stalls came from the loop bench, not from the circuit. Its transient
from zero ramped every source together, and the pd level shifter stalled
while vdd was up and vdd_digital was still too low for its pull-downs
(Soft start of the loop benches). With vdd brought up behind a soft start
after the logic, every point of attempt 5 converges at every corner, and so
does every point of attempt 4. Attempt 5 is in. The input segments are
shortened by the switch's 140 Ohm at tt, so that the gain steps keep their
ratios. The supply bench at ff_hot gives 0.130 uA with every pin counted
(`signoff sim signoff/emmloop.toml supply --corner ff_hot`, extracted
core, sequencer as kit cells), and 0.171 uA with the sequencer's always-on
reset and input buffers of the repairs that were taken out again.

The output-end switch had been there only to keep the 0 dB step exactly 1.
Without it the step moves with the switch's resistance over the corners,
by about 0.02 dB if that resistance moves by 60 Ohm (an estimate, not a
run).

### Key-up

The row holds the largest input-referred error after ready to 1 mV at
nominal offsets. Each attempt is a wakeup run on the extracted core unless
it says otherwise.

- **Release:** Cf connected holding 0 V gave 3.94 mV at tt (4.29 mV at
  ss_cold in the release's CI run).
- **Attempt 1, both plates held by followers released at HOLD entry:** Cf
  missed the output's move during HOLD, about 0.5 mV worse than holding it
  to CLOSE (schematic, tt).
- **Attempt 2, followers held to CLOSE at 5 uA each:** 1.83 mV at tt
  (schematic). The followers lagged the output that was still settling,
  about 0.4 mV of it.
- **Attempt 3, followers at 16 uA each:** 1.41 mV at tt on the schematic,
  2.00 mV at tt, 3.97 mV at ss_cold and 1.36 mV at ff_hot extracted. The
  output stepped by only -0.11 mV (schematic) to -0.49 mV (extracted) as Cf
  connected. A reordered switch row, tried against the extracted coupling
  of cfon_h to the summing nodes (3.44 fF against 0.28 fF), gave 2.28 mV at
  tt and was taken back. With the followers in, every CLOSE point of the
  loop bench failed at ss_cold on the schematic (time step too small after
  2 to 6 minutes a point), and three of eight failed at ff_hot. The
  follower bias switched from the OTA's ib node, the follower outputs
  clamped to vss in CLOSE, and the release's OTA sizes each failed the same
  way, and the release's Cf network converged in 13 to 24 s. The followers
  were taken out, and the key-up is back at the release's level (4.26 mV
  at ss_cold, wakeup, extracted core).

What the followers left is the sampling loop's own error at ready. At HOLD
entry the OTA output still carries -1.0 mV (tt), -2.3 mV (ss_cold) and -0.6
mV (ff_hot) (run not recorded), and the modulator's gain of 4 over the
closed-loop gain of 2 carries it to the key-up at about twice that level,
before the Cartesian loop takes it down to the residual. The sampling loop
settles with a time constant of about 2.3 us against the 1.5 us planned (run
not recorded). Meeting 1 mV needs Cf's plates held without upsetting the
closed core's operating point and the sampling loop settled to about 0.5 mV
at the OTA output by the end of SAMPLE, and the row stays in signoff/pending
until then.

### Error amplifier current

With its input pair at 80 uA a side the OTA's current fell from
552 uA to 393 uA at tt (block bench ea_ota_ac, schematic). The bandwidth
with Cf out stays at 85 to 95 MHz instead of the 42 MHz aimed at, because
the open-loop gain of 66 dB against the 2 MOhm Rf load needs a main
transconductance of about 1.2 mS. Smaller steps were tried on the schematic:
60 uA a side gave 65.1 to 65.9 dB, longer cascodes on top of it took the
OTA's margin to 67.6 degrees with 66.2 dB at tt only, and a 3 um NMOS
cascode gave 65.2 dB at ff_hot. The PMOS cascodes are 0.6 um long, because
0.45 um gave 65.9 dB at ff_hot on the extracted cell. The degeneration is
55 um instead of 38 um, which kept k at 0.0298 to 0.0378 on the extracted
cell. The resize was taken out with the power-down repairs (Power-down
through the pins) and is listed in signoff/pending.

## Sequencer repairs taken out again (R20 to R22, R27, R40, R46)

The repairs below were built, and every bench named in them passed, but in
the clean-clone run of `.ci/run` at 489902a the offset bench failed with
them in. Five of its mismatch samples (four at ss_cold, one at tt) stopped
on a time step too small at 20 ns, while vdd_digital was still coming up,
and three more at ss_cold entered SAMPLE up to 2.5 us late or HOLD early and
never raised ready. The bench read those as a residual of 0 uV, and its edge
case at ss_cold (15 mV added) gave 4.0 mV. Only the nominal wake-ups had
been run with the repairs. They were taken out, the cases are open in
signoff/pending, and the offset and precharge benches now fail a run in
which ready does not rise.

- **The macro's reset now ends at the second clock edge after the switched
  supply is up** (sequencer_reset in spice/emmloop.spice). A buffer on
  vdd_digital senses vdd_seq at about half of vdd_digital, and two flops on
  vdd_digital, reset while pd is high or the supply is below that level,
  release pd_seq one and two clock edges later. The reset therefore ends at
  least a clock period after the supply passed half, where it was 4 to 5 ns
  from 50% to 90% with the cells' load on it. The same pd_seq holds the
  always-on gates on the sequencer's outputs, so they pass nothing until
  the sequencer has sat in reset on a full supply (R20, R21), and pd still
  sets it within a gate and a flop's reset path of the pin. The wake-up is
  two clock cycles longer, 0.2 us.
- **Both top levels now have the same surroundings of the sequencer**
  (R22). The pin buffers, the reset, the input buffers on cal_en and gain
  (always on), the output buffers on the switched supply and the gates are
  lines of emmloop and emmloop_cells, and the sequencer subcircuits hold
  only the logic: the bridges and d_cosim, or the synthesized cells. The
  co-simulated logic takes its reset from pd_seq. tests/test_top_level.py
  compares the sequencer bodies too, and fails on a buffer or gate inside
  either.
- **The block bench sequencer_supply carries the cells' own load** (R21):
  the synthesized sequencer, clocked through its reset and into BIAS, with
  the output buffers into the gates, in place of a current source. At
  ss_cold the switched supply reaches 90% 4.70 ns after pd_b falls, the
  reset ends 203 ns after pd with the supply at 99.9% of vdd_digital, the
  rail dips 71.5 mV at the clock edges after that, and BIAS shows 604 ns
  after pd (block bench, `make block BENCH=sequencer_supply CORNER=ss_cold`).
  At ff_hot the supply reaches 90% in 1.87 ns, the first clock edge 1 ns
  after pd_b fell already found it past the sense threshold, and the reset
  ends 103 ns after pd at 99.8%; the rail dips 121 mV at the clock edges,
  and the switch, the reset, the clock gate and the always-on gates draw
  85 nA from vdd_digital in power-down.
- **The sequencer stops its own clock once ready has risen** (R27, R46).
  The kit clock-gate cell that already stopped the clock in power-down now
  takes ~(pd | ready), with ready the registered output, so the edge that
  raises ready passes and the gate's latch closes in the low phase after
  it. pd clears ready at once and reopens the gate. A gate on state ==
  CLOSE would block the edge that raises ready; the testbench's watch of
  the flops' clock fails that design (ready never rises) and the release's
  design (an edge reaches the flops after ready at every cycle of CLOSE).
- **The testbench's reference model is written from the wake-up table**
  (R40, sequencer part). It keeps the table's rows in order with their
  lengths as a timeline of edge numbers, and takes each row's controls from
  the table's columns. Planted changes to the RTL's decoding (precharge in
  CLOSE with calibration), to BIAS's count (one cycle short) and to the
  ost's first HOLD cycle (two cycles) each fail the bench with 45 to 4732
  failures.
- **The kit cells turn every node NaN when a long time step lands on them
  while they switch, and a breakpoint every 0.25 ns through the 6 ns after
  each clock and pd edge lets them run.** Six flops on a supply through
  290 Ohm reproduce the stop in seconds: it comes 0.7 ns into a 2 ns input
  edge with a largest step of 1 ns or 0.5 ns, moves with gmin, rshunt,
  trtol or cshunt, and is gone there with a largest step of 0.2 ns or an
  ideal supply; 0.5 ns input edges moved it to a later edge in the digital
  part's deck. A largest step of 0.05 ns took
  20 minutes for 1.6 us of the block bench; with the breakpoints and a
  largest step of 2 ns it takes 2.5 minutes. ngspice's default sparse
  solver also spent 70% of each iteration factoring the cells' matrix, so
  both kit-cell benches ask for KLU.
- **The glitch bench runs the kit-cell digital part through one wake-up**
  (scripts/glitch_bench.py, rows sequencer_glitches and
  sequencer_clock_in_close at ss_cold and ff_hot). It takes emmloop_cells
  less its analog core, with a 50 fF gate load on each level-shifted
  control, and the same RTL synthesized with BIAS 3, SAMPLE 4 and HOLD 3
  cycles (build/sequencer/sequencer_cells_short.spice), because the cells
  take about 15 s a clock cycle and the full counts would take most of an
  hour a corner. It takes 4.2 minutes at ss_cold and 4.4 at ff_hot
  (`signoff sim signoff/emmloop.toml glitch --corner ss_cold`, and
  ff_hot), and gives 0 glitches and no edge of the sequencer's own clock
  after ready at both; cf_short stays at its rail from pd falling to HOLD,
  and the reset ends 111 to 112 ns after pd. On the release's circuit
  (emmloop_cells and RTL of eeb48b5, the same short counts) it gave 9
  glitches at ss_cold, cf_short, cfsh_h and cfsh_hb each dropping for 2.2
  to 3.5 ns as pd fell, and 6 at ff_hot (cf_short for 1.0 ns, cfsh_hb for
  1.5 ns), with 2 clock edges between ready and pd at both.
- **After the repairs** the co-simulated wake-up at tt gives a residual of
  15.7 uV, a wake time of 15.62 us and the hold pair's common mode 1.30 mV
  from vcm (`signoff sim signoff/emmloop.toml wakeup --corner tt`,
  extracted core), with ready 14.60 us after pd, and the supply bench at
  ff_hot keeps the sleeping macro in OFF with pd_ua at 7.19 uA against
  7.15 uA: vdd_digital draws 0.122 uA, the always-on input buffers and the
  reset's flops included. These runs had the pins' power-down paths still
  open, and with them closed the same bench gives 0.171 uA. The offset and precharge benches average the
  amplifier output from 17.7 to 18.7 us, 0.2 us later than before, so that
  their window still starts 1.6 us after ready.

