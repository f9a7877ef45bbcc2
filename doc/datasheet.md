# emmloop datasheet

emmloop is one channel of the baseband error amplifier of a Cartesian
feedback transmitter, a hard analog macro on IHP SG13G2 built from sg13_hv
devices for 3.0 to 3.6 V and -40 to 85 C. It is meant for a push-to-talk
radio that sleeps between transmissions. After you release pd, the macro
starts its bias, nulls the DC offset at its summing node on an on-chip hold
capacitor and closes the loop, all within 20 us and without an external
capacitor. For the Q channel you place a second copy.

The offset is sampled by a small transconductor (ost) onto 20 pF per side.
The held voltage drives an auxiliary input pair of the error amplifier at
k = 1/30 of the main pair's transconductance, so every error on the hold
node (charge injection, droop, kT/C) reaches the amplifier's input divided
by 30.

Unless a figure says otherwise, it comes from `signoff run
signoff/emmloop.toml`, the sign-off run that `make test` makes, in ngspice.
In that run the drawn cells (ea with its network, ost, hold_switch and
hold_cap) are simulated from their extracted layouts, capacitance only, and
bias, fbamp, level_shift and the kit buffers stay schematic with estimated
wire loads. The sequencer is co-simulated from its RTL. This guide calls
such a figure "extracted core". Where a row is judged at several corners,
the worst corner is given.

## Block diagram

```
                      +------------------------ emmloop ------------------------+
 baseband  inp/inn ---|--Rin---+                                                |
                      |       sum -->[ ea_ota ]--+------------------------------|--> outp/outn --> modulator
 demod     fbp/fbn ---|-->[ fbamp ]x--Rfb--+     |   ^ aux                      |
                      |                    sum <--Rf, Cf at CLOSE               |
                      |                          +-->[ ost ]-->[ hold_switch ]-->[ hold_cap ]
   pd clk cal_en -----|-->[ sequencer ]-->[ level_shift ]--> phase controls    |
   gain[1:0] ---------|-->      ^ bias_ok            ready ---------------------|--> modulator enable
                      |    [ bias ]--> currents, reference vcm                  |
                      +---------------------------------------------------------+
```

The error amplifier (ea_ota, a folded-cascode OTA with continuous-time
common-mode feedback) sums the baseband input through Rin and the
demodulated feedback through the feedback amplifier (fbamp) and Rfb at a
virtual ground. Rin and Rfb are 40 kOhm per side, Rf is 2 MOhm and Cf is
20 pF, all kit rppd and cap_cmim devices. The feedback amplifier's outputs
cross into the summing nodes, so the loop is negative. Its DC gain is +1
through fbamp at step 0, -50 from there to outp/outn (Rf/Rfb), and +2
through the bench loop outside the macro, which gives a DC loop gain of
-100. Once the loop is closed, Cf is connected across the OTA and the error
amplifier becomes the lossy integrator that sets the loop's dominant pole.

While the loop is open, the ost senses the OTA output and integrates onto
the hold pair, which drives the auxiliary pair. Only Cf is out during
sampling, so nulling the OTA output sets the same current balance at the
summing node that the closed loop needs. The null therefore covers the
offsets of the OTA, the feedback amplifier, the demodulator and the input
source together. The bias block gives the currents, the reference vcm at
vdd/2 and the bias_ok flag, and the sequencer steps the wake-up at 10 MHz.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vdd_digital | supply | 1.08 to 1.32 V | sequencer, input and output buffers, low side of the level shifters |
| inp, inn | in | analog | baseband input, 40 kOhm per side to the summing node, common mode vdd/2 +- 0.2 V, 2 Vpp differential full scale. The DC offsets of the baseband source and the demodulator, with the macro's own, must stay within the design range of +-20 mV (Offset correction range) |
| fbp, fbn | in | analog | demodulator output |
| outp, outn | out | analog | to the modulator, which may load 2 pF per side, free in power-down |
| pd | in | vdd_digital | power-down, active high, asynchronous |
| clk | in | vdd_digital | 10 MHz reference clock |
| cal_en | in | vdd_digital | offset calibration during wake-up |
| gain1, gain0 | in | vdd_digital | gain[1:0], feedback amplifier step of 0.5 dB each |
| ready | out | vdd_digital | loop closed, enables the modulator |

pd enters through an sg13g2_buf_1 and clk through an sg13g2_or2_1 with pd,
both on vdd_digital. cal_en and the gain pins go to the sequencer's own kit
cells, and ready leaves through an sg13g2_nor2b_2 on vdd_digital, which
holds it low in power-down. The subcircuit is `emmloop` in
`spice/emmloop.spice`, with the pins in this order:

    vdd vss vdd_digital inp inn fbp fbn outp outn pd clk cal_en gain1 gain0 ready

## Supplies and power-down

pd must be high while vdd and vdd_digital ramp, and must stay high until both
are within their ranges. bias_ok only tells that the bias current has
started, which happens near 2 V, so a wake-up during a supply ramp would take
its null with the amplifier out of its range.

In power-down every current source has a series switch, every bias gate is
pulled to its rail and the reference divider is cut. No DC path joins the
signal pins. The error amplifier's outputs are left free, so Rf carries no
current once they have settled at the baseband's common mode, and a
thick-oxide switch at the input end of each of the feedback amplifier's
strings opens the path from inp through Rin and Rfb to fbp. The baseband's
common mode may then sit 0.2 V away from the demodulator's. The clock may keep
running, because pd holds the sequencer's clock high at the pin's OR gate.
The sequencer's supply is switched off and clamped to vss, and always-on
gates hold its outputs at their OFF levels. pd high returns every state to
OFF at once and ready falls without a clock edge. When pd falls, the
sequencer's reset is held while its supply comes up.

The pins in power-down:

| pin | state in power-down |
|---|---|
| inp, inn | through Rin to the summing nodes, which reach only Rf, Rfb and gates, so no DC current flows |
| fbp, fbn | open, behind the feedback amplifier's power-down switches |
| outp, outn | free, settling at the baseband's common mode through Rf in about 10 us |
| ready | low |
| pd, clk, cal_en, gain[1:0] | gate inputs on vdd_digital, and clk may keep running |

Note that the wake-up of the switched sequencer has two known faults, which
are open (design review R20 and R21). The always-on gates let go when pd
falls, before the sequencer has power, so cf_short drops low for 1 ns
(ff_hot) to 3.5 ns (ss_cold) at every wake-up. This opens the Cf short
switch briefly while Cf is disconnected. With the cells' own load on the
switched supply, the reset ends with the supply at 66 to 78% of
vdd_digital. These figures come from a review run of the digital part with
the synthesized cells, which is not a bench of the project.

| figure | limit | result | corner | source |
|---|---|---|---|---|
| active supply current | 2 mA | 1.10 mA | tt | clean-clone sign-off run of ba2cfb5, supply bench, extracted core |
| power-down current, both supplies and every pin | 1 uA | 0.130 uA | ff_hot | the same run, supply bench, extracted core, sequencer as kit cells |

The power-down figure is taken from a macro that stays powered down from
its power-up, with the clock running. After a wake-up the current from vdd
starts higher and falls towards it over tens of microseconds.

## Wake-up sequence

The sequencer resets on pd and releases through a two-flop synchroniser.
The times in the table follow from its counts at 10 MHz, counted from pd
falling, where the first clock edge comes within 100 ns of it.

| state | cycles | controls change at clock edge | time after pd falls | ost | hold switch | Cf | ready |
|---|---|---|---|---|---|---|---|
| OFF (pd high) | | | | off | open, hold nodes shorted together | out, shorted | 0 |
| BIAS | 25, and until bias_ok | 4 | 0.3 to 0.4 us | parked at vcm | open, hold nodes precharged to vcm | out, shorted | 0 |
| SAMPLE | 110 | 29 | 2.8 to 2.9 us | on | closed | out, shorted | 0 |
| HOLD | 5 | 139 | 13.8 to 13.9 us | on in the first cycle, then parked | open | out | 0 |
| CLOSE | until pd | 144 | 14.3 to 14.4 us | parked | open | in | 1 |

cal_en and gain[1:0] are captured at the third clock edge, 0.2 to 0.3 us
after pd falls, and must be steady from pd falling until then. BIAS ends only
when bias_ok has passed its two synchroniser flops, so a failed start-up
keeps ready low. A stopped clock freezes the state, and ready stays low until
the clock returns.

The wake time is measured from pd falling to the later of ready rising and
the last instant at which the input-referred output offset exceeds 1 mV. The
modulator must stay muted until ready, and the baseband input must sit at
its zero code until then.

| figure | limit | result | corner | source |
|---|---|---|---|---|
| wake-up time, pd to offset within 1 mV | 20 us | 15.6 us | ss_cold | clean-clone sign-off run of ba2cfb5, wakeup bench, extracted core |
| input-referred offset after wake-up | 1000 uV | 33.0 uV | ss_cold | the same run, wakeup bench, extracted core |
| bias start-up after pd | 2 us | 0.124 us | ss_cold | the same run, bias bench, schematic bias block |

![Wake-up at three corners](plots/wakeup_corners.png)

The plot is generated by `make plots` from the sign-off run's output
(wakeup bench, extracted core, at tt, ss_cold and ff_hot).

## Offset calibration (cal_en)

Hold cal_en high for a normal wake-up. The macro then runs BIAS, SAMPLE and
HOLD, and closes the loop with the offset nulled. With cal_en low the
sequencer goes from BIAS straight to CLOSE at the 29th clock edge (2.8 to
2.9 us after pd falls), and the hold nodes stay at the reference. The loop
then runs with its whole uncorrected offset.

The offset bench wakes the macro with cal_en high in the bench loop, whose
baseband source carries 2 mV of offset and whose demodulator carries 5 mV,
at ten mismatch samples a corner. It takes the offset before cancellation
in the open loop at the end of BIAS, while the hold pair still sits at the
reference. That figure is therefore the whole offset that the null cancels,
the bench loop's source and demodulator offsets with the sample's own. The
offset bench's rows (after cancellation, before it, and after cancellation
with 15 mV more source offset) and the drift row are given in Electrical
characteristics.

![Offset before and after cancellation](plots/offset_samples.png)

The plot is generated by `make plots` from the sign-off run's output
(offset bench, extracted core, every mismatch sample at each corner).

## Offset correction range

The design range is +-20 mV of offset referred to the baseband input, which
is +-10 mV at the OTA input and 0.3 V differential on the hold pair. It is
the whole offset that the null cancels, that is the DC offsets of the
baseband source and the demodulator together with the macro's own. The
drift row is judged with the hold pair held at the 0.3 V split, at the
common mode that the wake-up leaves, and it is met only within the design
range.

Two ranges are defined. The full range is the span of source offset over
which every row holds: the residual within 1 mV, the key-up within 1 mV and
the hold pair's split within the 0.3 V at which drift is judged. The null
range is the wider span over which the residual alone holds, and beyond the
full range the drift and key-up limits are not met. `make offset-range`
sweeps the baseband source's offset on the whole macro's wake-up (wakeup
bench, extracted core) at tt, ss_cold and ff_hot until each range's edge is
found to 1 mV, and writes every point, failures too, to
`doc/offset_range.md`. The wakeup bench has nominal matching and the bench
loop's demodulator offset of 5 mV, so every range and span of source offset
below is taken at nominal matching.

The sweep at each corner gave these ranges of source offset (`make
offset-range` at ac26015, extracted core, before the sequencer's reset
repair, which delays ready by 0.2 us and moves none of the figures that
decide an edge):

| corner | full range (mV) | null range (mV) |
|---|---|---|
| tt | -5 to at least -3 | -50 to +40 |
| ss_cold | none | -41 to +31 |
| ff_hot | -6 to at least -3 | -59 to +49 |

The hold pair stays close to zero near -3 to -6 mV of source offset, where
the source cancels the demodulator's 5 mV, and the null range reaches past
the design range on both sides at every corner. The full range is only a few
mV wide, and empty at ss_cold, because the key-up exceeds 1 mV everywhere
except near that point. The sweep did not try source offsets between -3 mV
and +3 mV, so the upper edge of the full range lies somewhere in that gap.
The key-up row is listed in signoff/pending. Leaving the key-up aside, the
residual and the 0.3 V split hold at every point tried from -18 mV to +12 mV
of source offset at every corner.

The macro's own offset comes off these spans, because in a mismatch sample
it shifts the whole offset by its own value. The offset bench's figure
before cancellation carries it (Offset calibration).

The range scales with the auxiliary ratio k, which the ea configuration
holds to 0.027 to 0.041 on the extracted cell (see Layout for its figures).
Beyond the 0.3 V split the drift grows steeply, because at 85 C the
hold-node leakage rises once the drain junction of the hold switch's PMOS
becomes forward-biased to its vcm well (design notes, Crossed corners).

## Gain steps (gain[1:0])

gain[1:0] selects a tap of the feedback amplifier's rppd string. The loop
makes the fed-back signal, times the step's gain, cancel the input, so each
step raises the feedback gain by 0.5 dB and lowers the transmitter's
closed-loop gain by the same amount.

| gain[1:0] | feedback amplifier gain (design) | closed-loop gain change |
|---|---|---|
| 00 | 1 | 0 dB |
| 01 | 1.0593 | -0.5 dB |
| 10 | 1.1220 | -1.0 dB |
| 11 | 1.1885 | -1.5 dB |

The step is latched with cal_en at the third clock edge after pd falls and
stays fixed until the next power-down, because the null includes the
demodulator's offset at the step in force. To change the step, you assert
pd, set gain[1:0] and release pd, and the macro takes a new null at the new
step. The wakeup bench sets the pins to step 3 after ready, and its residual
offset above is taken after that change.

![Cartesian loop gain at each step](plots/cartesian_loop_gain.png)

The plot is generated by `make plots` from the sign-off run's output (loop
bench, extracted core, every gain step).

## Key-up transient

At ready, Cf is connected while it holds the output's level and not the
summing node's, so the output steps by about the held correction and the
loop carries a short transient. The modulator, enabled by ready, radiates
it. The transient grows with the held correction, so it is largest near the
edge of the correction range. It lies within the wake time, but it is over
the project's own limit of 1 mV (input-referred, nominal offsets, every
corner), and that row is listed in signoff/pending.

Holding both plates of Cf with matched followers until CLOSE took the step
as Cf connects to about 0.1 mV and the key-up to 2.0 mV at tt, but it made
the closed core's operating points fail in the loop bench (before the
bench's soft start), so it is not in this release. The part that the followers left is the sampling loop's own
settling error at ready, which the closing loop carries at about twice its
level at the OTA output. The design notes give each attempt.

| figure | limit | result | corner | source |
|---|---|---|---|---|
| key-up peak after ready, input-referred | 1 mV | 4.04 mV, not met | tt | clean-clone sign-off run of ba2cfb5, extracted core |
| key-up peak after ready, input-referred | 1 mV | 4.37 mV, not met | ss_cold | the same run |
| key-up peak after ready, input-referred | 1 mV | 3.64 mV, not met | ff_hot | the same run |

The bench loop's modulator follows ready with a 0.5 us ramp, and the figure
above is taken with it.

## Noise

The error amplifier's noise comes from a .noise run of the block bench
`ea_noise` (schematic, tt): the amplifier in CLOSE with Cf in, driven through
the baseband source's 1 kOhm per side, with the feedback inputs at rest
through 1 kOhm. The noise is referred to the baseband input. The same deck
checks that the kit's rppd resistor makes noise: a lone 10 kOhm segment gives
1.00 times 4kTR. The hold capacitors' kT/C is sampled once a wake-up and
reaches the input divided by 1/k, so it is not in this figure.

| figure | error amplifier as placed | with the input pair at 80 uA a side |
|---|---|---|
| input-referred density at 10 kHz | 80.8 nV/rtHz | 81.4 nV/rtHz |
| input-referred density at 100 kHz | 57.3 nV/rtHz | 57.6 nV/rtHz |
| input-referred noise, 100 Hz to 1 MHz | 65.4 uV rms | 66.0 uV rms |
| OTA current (block bench ea_ota_ac) | 552 uA | 393 uA |

The resized amplifier is not in this release (design review R28 in
signoff/pending). The input-referred noise is set mostly by the 40 kOhm
input and feedback resistors, so the resize would raise it by about 1%.

## Electrical characteristics

<!-- electrical table: generated by scripts/datasheet_table.py, begin -->

Rows marked extracted core are ngspice runs with ea, hold_cap, hold_switch and ost simulated from their extracted layouts. A row that names fewer cells had only those drawn cells in its bench, and a row marked schematic had none. The bias, fbamp and level_shift blocks are simulated from the schematic in every row. Wherever the whole macro runs, the sequencer is co-simulated in Icarus, except in the power-down current's macro, which has the sequencer as its synthesized kit cells. Each corner gives the value nearest its limit over the samples or conditions of that row, which are named beside it. The sequencer and flow rows have one value, given under tt, because no analog corner bears on them.

| parameter | limit | unit | tt | ss_cold | ff_hot | status | source |
|---|---|---|---|---|---|---|---|
| input-referred output offset after the wake-up sequence, loop closed, whole circuit with sequencer | at most 1000 | uV | 17.2 |  |  | met | extracted core |
| input-referred output offset after the wake-up sequence, loop closed, whole circuit with sequencer | at most 1000 | uV | 17.2 | 33 | 9.93 | met | extracted core |
| power-down pin released to output offset within 1 mV and staying there | at most 20 | us | 15.4 | 15.6 | 15.3 | met | extracted core |
| input-referred offset after cancellation, every mismatch sample | at most 1000 | uV | 221 (sample 1) | 230 (sample 1) | 211 (sample 1) | met | extracted core |
| input-referred offset with cancellation disabled, reported only | reported | uV | 8,585 (sample 7) | 8,676 (sample 7) | 8,439 (sample 7) | reported | extracted core |
| input-referred offset drift in hold over 100 ms, from hold-node leakage | at most 500 | uV |  |  | 296 | met | extracted core |
| error amplifier phase margin, extracted, loaded by the feedback amplifier and the bench loop | at least 55 | deg | 75.5 | 75.3 | 75.4 | met | extracted core |
| error amplifier unity-gain bandwidth under the same load | at least 10 | MHz |  | 73.3 |  | met | extracted core |
| Cartesian loop phase margin through the bench loop, every feedback gain step | at least 55 | deg | 74.6 | 76.8 | 71.8 | met | extracted core |
| common-mode feedback loops of the error amplifier and the sampling transconductor | at least 55 | deg | 86.1 | 86.7 | 84.7 | met | extracted core |
| offset-sampling loop phase margin during sample | at least 55 | deg | 88.9 | 88.8 | 89 | met | extracted core |
| feedback amplifier phase margin, differential and common-mode loops, every gain step | at least 55 | deg | 86.5 | 88.9 | 83.4 | met | extracted ea |
| bias within 1% of its final current after the power-down pin is released, from zero current | at most 2 | us | 0.118 | 0.124 | 0.112 | met | schematic |
| bias within 1% of its final current after a slow supply ramp ends, from zero current | at most 2 | us | 0 | 0 | 0 | met | schematic |
| active supply current, all supplies, loop closed | at most 2 | mA | 1.1 |  |  | met | extracted core |
| power-down current, all supplies | at most 1 | uA |  |  | 0.13 | met | extracted core |
| model wake-up time against the transistors at the same corner | at most 10 | % | 0.263 | 0.285 | 0.237 | met | model |
| two-tone IMD3 improvement through the bench amplifier, model alone | at least 30 (stretch) | dB | 36.1 | 35.6 | 36.4 | reported | model |
| every feedback gain step against its target, model alone | at most 0.1 (stretch) | dB | 0.0415 | 0.0424 | 0.0399 | reported | model |
| self-checking bench failures | at most 0 |  | 0 |  |  | met | RTL (Icarus) |
| outputs unknown after reset in Icarus | at most 0 |  | 0 |  |  | met | RTL (Icarus) |
| routing, DRC and antenna violations after the stock OpenROAD flow | at most 0 |  | 0 |  |  | met | flow |
| worst setup slack at the slow corner, 5% derate | at least 0 | ns | 78.8 |  |  | met | flow |
| worst hold slack at the fast corner, 5% derate | at least 0 | ns | 0.115 |  |  | met | flow |
| worst setup slack at the fast corner, 5% derate | at least 0 | ns | 79.3 |  |  | met | flow |
| worst hold slack at the slow corner, 5% derate | at least 0 | ns | 0.362 |  |  | met | flow |
| markers of the kit's KLayout DRC on the routed sequencer, with its main, extra and antenna rules and without the nine global density rules that fill meets on the chip | at most 0 |  | 0 |  |  | met | flow |
| Cartesian loop gain at 100 Hz, broken at the demodulator input: -100 for a negative loop | at least -150, at most -50 |  | -93.3 |  |  | met | extracted core |
| hold pair's common mode against vcm at HOLD entry, the n-well of the hold switch's PMOS devices | at most 10 | mV | 0.915 | 3.13 | 3.2 | met | extracted core |
| largest input-referred output offset after ready, the key-up transient as Cf is connected, nominal offsets | at most 1 | mV | 4.04 | 4.37 | 3.64 | not met, open | extracted core |
| largest move of the loop bench's key nodes between its CLOSE points taken 10 us apart, which shows that the transient operating point has settled | at most 0.1 | mV | 1.52e-05 | 1.64e-05 | 1.44e-05 | met | extracted core |
| largest move of the loop bench's key nodes between its SAMPLE points taken 10 us apart, which shows that the transient operating point has settled | at most 0.1 | mV | 1.6e-06 | 0.000175 | 2e-07 | met | extracted core |
| residual with 15 mV added to the baseband source's offset, near the edge of the correction range; the bench prints the hold-pair step at HOLD entry | at most 1000 | uV |  | 217 (added_offset 0.015) |  | met | extracted core |
| residual after wake-up with the hold pair starting at 0 V and at vdd | at most 1000 | uV | 25.2 (hold_level 1) | 79.4 (hold_level 1) | 0.993 (hold_level 1) | met | extracted core |
| full-scale 1 kHz tone through the closed loop: largest deviation of the amplifier output from -2/G times the input, in % of full scale | at most 1 | % | 0.436 (step 3) | 0.479 (step 3) |  | met | extracted core |
| peak differential OTA output with the full-scale tone | at most 0.7 | V | 0.593 (step 0) | 0.593 (step 0) |  | met | extracted core |
| model's hold-pair differential at HOLD entry against the transistors at the same corner | at most 10 | % | 0.12 | 0.0735 | 0.14 | met | model |
| model's time from SAMPLE entry to 90% of the hold-pair differential at HOLD entry, against the transistors at the same corner | at most 10 | % | 2.58 | 3 | 3.12 | met | model |
| model's time from ready until the input-referred output stays within 1 mV, against the transistors at the same corner | at most 10 | % | 4.16 | 4.02 | 4.2 | met | model |

Generated by scripts/datasheet_table.py from the run in `/work/ci-clone2/build/signoff/emmloop` (report.json of 2026-12-21).

<!-- electrical table: end -->

## Layout

The core is drawn on the kit's PCells by a klayout.db script (`make
layout`). The main and auxiliary input pairs are placed in common centroid,
the mirrors and tails are interdigitated with dummies at the ends, the Rin
and Rfb segments are interleaved, and Cf and the hold capacitors are unit
cells in common centroid. Guard rings surround the input pairs, the hold
switch and the hold capacitors. The PMOS of the hold switch sits in an
n-well tied to vcm, not to vdd.

Each drawn cell has its own configuration in `signoff/`, which requires
zero DRC errors in the kit's deck, an LVS match, and one row simulated on
the extracted cell at every corner. The table gives each cell's area and
row from its own configuration in the clean-clone sign-off run of ba2cfb5
(`signoff run signoff/ea.toml` and so on, extracted cell).

| cell | area | own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ea | 82,740 um2 | auxiliary to main transconductance, 0.027 to 0.041 | 0.0337 | 0.0305 | 0.0375 |
| ost | 48,441 um2 | Gm, 3.4 to 4.6 uS | 3.98 uS | 3.67 uS | 4.35 uS |
| hold_switch | 1,365 um2 | both hold nodes' leakage, at most 1.48 pA | 0.039 pA | 0.003 pA | 0.89 pA |
| hold_cap | 34,705 um2 | each node against four schematic units, within 2% | 0.64% | 0.58% | 0.71% |

The bias, fbamp and level_shift blocks are not drawn yet, and the sequencer
is placed and routed on its own through the OpenROAD flow, so no outline of
the whole macro is given here.

![Drawn core: ea, ost, hold_switch and hold_cap](plots/core_layout.png)

The picture is generated by `make layout-plot` from the drawn cells.

### Sequencer

The sequencer is placed and routed by `scripts/flow_run.py` through the
stock OpenROAD flow on ihp-sg13g2 (bench flow). Timing is judged at the
slow and the fast corner with a 5% derate, both setup and hold. The routed
layout is checked with the kit's DRC runner,
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py`, with every
table of the main rule set, the extra rules (`sg13g2_maximal.drc`), the
antenna rules and the density rules. The DRC count leaves out nine rules,
the global minimum densities AFil.g, GFil.g, M1.j to M5.j, TM1.c and TM2.c,
because fill is added on the whole chip and the block alone misses all
nine. Every other rule is counted, with every switch of the runner on
(front end, back end, pins, forbidden layers, off-grid and angle checks,
recommended rules, filler and latch-up rules). The platform's own deck,
which the flow's `make drc` runs, is the minimal one and is not used. LVS is not
run, because the platform gives the flow no LVS deck.

| row | limit | value |
|---|---|---|
| routing, antenna and kit DRC violations (flow_violations) | 0 | 0 |
| kit DRC markers without the nine global density rules (flow_drc) | 0 | 0 |
| setup slack, slow corner (setup_slack) | at least 0 ns | 78.77 ns |
| setup slack, fast corner (setup_slack_fast) | at least 0 ns | 79.34 ns |
| hold slack, slow corner (hold_slack_slow) | at least 0 ns | 0.363 ns |
| hold slack, fast corner (hold_slack) | at least 0 ns | 0.115 ns |

The values are from `signoff sim signoff/emmloop.toml flow` at f410512
(flow).

## Behavioural model

The behavioural model is `model/emmloop.va`, compiled with OpenVAF by the
Makefile (`make model` writes `build/model/emmloop.osdi`). It is one channel
as it behaves in the wake-up and in the closed loop, for system runs that are
too long for the transistors, such as two-tone linearity and the gain steps.
The model is event-free, so ngspice can take any time step through it.

Load it with `osdi build/model/emmloop.osdi` (in `.spiceinit` or a `pre_osdi`
line) and place it as an N device:

    ndut vdd 0 inp inn fbp fbn outp outn pd pre samp osten cfsh cfon g0 g1 emmloop_channel
    .model emmloop_channel emmloop_model gm=1.84m aux_ratio=0.0334 ...

The sequencer is not part of the model. Its controls (pd, precharge, sample,
ost enable, Cf short, Cf connect and the gain step g0 and g1) are inputs at
vdd_digital levels that your bench drives, for example as ramped PWL
sources in the sequencer's timing from the wake-up table above. Each control
is turned into a smooth state between 0 and 1 around half of vlogic.

| part | model | parameters |
|---|---|---|
| ea_ota | transconductance of the summing nodes plus aux_ratio times the crossed hold pair, a second pole, output current limited by tanh to the tail current, output conductance and capacitance to vcm, a soft differential output limit, outputs free in power-down | gm, aux_ratio, fp2, isat, gout, cout, vlim |
| ea_network | Rin and Rfb onto the opposite summing node, Rf, Cf behind its connect and discharge switches | rin, rfb, rf, cf, r_cfon, r_cfsh |
| ost | transconductance of the OTA output with a tanh limit, output conductance and capacitance, a soft output limit, parked at vcm when disabled | gm_ost, isat_ost, gout_ost, c_ost, vlim_ost, r_park_ost |
| hold_switch, hold_cap | sampling switch, precharge to vcm, power-down short, hold capacitors, leakage to vcm | r_switch, r_precharge, r_short, c_hold, g_leak |
| fbamp | gain magnitude and input resistance at each step, one pole | gain0 to gain3, rin_fb0 to rin_fb3, f_fb |
| bias | the blocks' currents follow pd with one time constant | t_bias |

The model bench (`model` in `signoff/emmloop.toml`) runs the blocks'
characterisation decks in `benches/model/` at the corner in force, through
the same device models and extracted netlists as the sign-off run, and builds
the model card from them. It prints every parameter as `param_NAME` with a
line naming its source, and writes the same table to `model_parameters.md` in
its run folder. The bench fails if a parameter of the model has neither a
block run nor a fixed value with a reason.

| deck | block and run | parameters |
|---|---|---|
| ea.sp | extracted ea, ac at 10 Hz and 1 MHz with the outputs held, driven or free | gm, aux_ratio, rin, rfb, rf, cf, r_cfon, r_cfsh, gout, cout, fp2 |
| ea_range.sp | extracted ea, operating point with the input overdriven | isat, vlim |
| ost.sp, ost_range.sp | extracted ost, ac with the outputs held or driven, then overdriven | gm_ost, gout_ost, c_ost, r_park_ost, isat_ost, vlim_ost |
| hold.sp | extracted hold_switch and hold_cap, ac | r_switch, r_precharge, r_short, c_hold |
| benches/cells/hold_switch.sp | extracted hold_switch, open, nodes 0.15 V either side of vcm | g_leak, the sum of both nodes' leakage over the 0.3 V split |
| bias.sp | bias block started from zero current at pd's release | t_bias, the time to within 1% of the final current over ln(100) |
| fbamp.sp | feedback amplifier (schematic), ac at each step | gain0 to gain3, rin_fb0 to rin_fb3, f_fb |

vlogic is the corner's vdd_digital. The other parameters are fixed in the
model, for these reasons.

| parameter | value | reason |
|---|---|---|
| vslope | 0.03 V | width of each control's switching threshold; the bench drives 5 ns ramps, and the level shifters' edges are not modelled |
| r_fb_out | 10 Ohm | closed-loop output resistance of the feedback amplifier, negligible against the 40 kOhm of Rfb |
| g_limit, v_corner | 1 mS, 20 mV | shape of the soft output limits; the limits themselves come from the range decks |
| g_off | 1 pS | conductance of the open Cf switches, which keeps Cf's plates from floating |

The open hold switch has no conductance of its own in the model, because
its leakage is part of g_leak.

Each deck that needs a bias current takes it from a powered-up copy of the
bias block (`spice/bias.spice`, in `benches/model/bias_harness.spice`). The
block under test hangs on the sink that feeds it in the macro and draws its
ib into its own input diode, so every parameter is taken at the current that
the bias block gives at the corner. The copy's other sinks return to vdd.
The reference stays a divider or an ideal source at exactly vdd/2, so that
the held outputs and the blocks' common-mode loops agree.

| decks | ib pin | vcm |
|---|---|---|
| ea.sp, ea_range.sp | the bias block's ib_ota sink; ea_range.sp prints the current as `bias_ea_ua` | a 20 kOhm to 20 kOhm divider from vdd with 10 pF; the held outputs sit at an ideal vdd/2 |
| ost.sp, ost_range.sp | the bias block's ib_ost sink; ost_range.sp prints the current as `bias_ost_ua` | a 20 kOhm to 20 kOhm divider from vdd with 2 pF; the held outputs sit at an ideal vdd/2 |
| fbamp.sp | the bias block's ib_fbamp sink, in place of the block bench's ideal 10 uA; the deck prints the current as `bias_fbamp_ua` | an ideal vdd/2 |
| hold.sp, benches/cells/hold_switch.sp | none | an ideal vdd/2 |

bias.sp prints the bias block's final current into a PMOS diode as
`bias_block_ua`, and the model bench prints it next to the three blocks'
currents.

The bench then runs the model's wake-up and the transistor wake-up of the
same corner in the bench loop, and compares them in four rows, each within
10% of the transistors.

| row | figure | what it compares |
|---|---|---|
| model_wake | wake_error_pct | time from pd's release until the output stays within 1 mV |
| model_hold | hold_error_pct | hold pair's differential at HOLD entry, the sample falling edge |
| model_hold_rise | hold_rise_error_pct | time from SAMPLE entry until the hold pair first reaches 90% of its value at HOLD entry |
| model_settle | settle_error_pct | time from ready until the output stays within the same 1 mV |

Each is the magnitude of the model's figure less the transistors', in % of
the transistors'. The bench fails instead of dividing when the transistors'
hold pair is under 1 mV or a time is under 10 ns. model_wake is the
specification's row, but ready comes from the same sequencer counts in both
views (14.40 us after pd), so the row mostly checks the timing that the
bench gives the model's controls. Only about 1 us of the 15.4 us is the
analog settling, which model_settle compares alone. model_hold and
model_hold_rise compare the sampling loop, which the wake time does not
show.

The model bench at commit c62c6bd (`signoff sim signoff/emmloop.toml model
--corner CORNER`, model against the extracted core, with bias, level_shift
and fbamp from the schematic) gave these figures.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| hold pair at HOLD entry, model / transistors | -101.5 / -101.7 mV | -100.7 / -100.8 mV | -102.4 / -102.5 mV |
| hold_error_pct (at most 10) | 0.120 | 0.074 | 0.140 |
| time to 90% in SAMPLE, model / transistors | 3.85 / 3.95 us | 4.59 / 4.73 us | 3.15 / 3.25 us |
| hold_rise_error_pct (at most 10) | 2.58 | 3.00 | 3.12 |
| ready to the 1 mV band, model / transistors | 1.068 / 1.025 us | 1.213 / 1.166 us | 0.933 / 0.895 us |
| settle_error_pct (at most 10) | 4.16 | 4.02 | 4.20 |
| wake_error_pct (at most 10) | 0.263 | 0.285 | 0.237 |
| aux_ratio | 0.0334 | 0.0336 | 0.0331 |
| bias_ea_ua, bias_ost_ua, bias_fbamp_ua | 10.05, 10.04, 10.05 uA | 7.59, 7.59, 7.59 uA | 13.39, 13.38, 13.39 uA |
| bias_block_ua, bias.sp's load | 10.04 uA | 7.59 uA | 13.38 uA |

The auxiliary ratio falls as the error amplifier's current rises, and the
model's hold pair follows 1/aux_ratio. With its decks on the bias block, the
model's hold pair stays within 0.2% of the transistors' at every corner,
where a fixed 10 uA had put it 12% short at ff_hot (aux_ratio 0.0375,
model bench at 42a71a7).

The model has no mismatch, noise or offsets of its own, so the residual
offset and the drift come from the transistor benches only.

