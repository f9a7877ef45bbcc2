# emmloop

emmloop is the baseband error amplifier of a Cartesian feedback transmitter,
built as a hard macro on IHP SG13G2 for a push-to-talk radio that sleeps
between transmissions. It wakes from power-down, cancels the DC offset at its
summing node on an on-chip hold capacitor and closes the loop, all within
20 us. The usual cancellation parks the offset on an external 220 nF
capacitor and takes about a millisecond. Here the offset is sampled by a
small transconductor onto 20 pF per side, and the held voltage drives an
auxiliary input pair of the error amplifier at 1/30 of the main pair's
transconductance, so that every error on the hold node shrinks by 30.

One macro is one channel. The Q channel is a second copy.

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

## Results

Every figure below is from `signoff run signoff/emmloop.toml` in `.ci/run`
on a clean clone of ba2cfb5, in ngspice. The view column says how
each figure was simulated. Extracted core means that the drawn cells (ea
with its network, ost, hold_switch and hold_cap) are simulated from their
extracted layouts, capacitance only, while bias, fbamp, level_shift and the
kit cells around the sequencer stay schematic, with junction areas and
estimated wire loads, and the sequencer is co-simulated. Extracted ea has
only ea drawn in its bench, schematic has no drawn cell, model is the
behavioural model, RTL is the sequencer in Icarus, and flow is the
OpenROAD layout. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C)
and ff_hot (3.6 V, 85 C). Each row gives the worst corner and the bench
that made it. The key-up row is not met and is listed in `signoff/pending`.

| figure | limit | result | worst at | bench | view |
|---|---|---|---|---|---|
| input-referred offset after wake-up | 1000 uV | 33.0 uV | ss_cold | wakeup | extracted core |
| wake-up time, pd to offset within 1 mV | 20 us | 15.57 us | ss_cold | wakeup | extracted core |
| hold pair's common mode against vcm at HOLD entry | 10 mV | 3.20 mV | ff_hot | wakeup | extracted core |
| key-up peak after ready, input-referred | 1 mV | 4.37 mV, not met | ss_cold | wakeup | extracted core |
| offset after cancellation, 10 mismatch samples a corner | 1000 uV | 230 uV | ss_cold | offset | extracted core |
| offset before cancellation (reported) |  | 8.68 mV | ss_cold | offset | extracted core |
| offset after cancellation, 15 mV more source offset | 1000 uV | 217 uV | ss_cold | offset | extracted core |
| drift in hold over 100 ms, at the wake-up's common mode | 500 uV | 296 uV | ff_hot | drift | extracted core |
| error amplifier phase margin, full load | 55 deg | 75.3 deg | ss_cold | loop | extracted core |
| error amplifier unity-gain bandwidth, full load | 10 MHz | 73.3 MHz | ss_cold | loop | extracted core |
| Cartesian loop phase margin, every step | 55 deg | 71.8 deg | ff_hot | loop | extracted core |
| sampling loop phase margin | 55 deg | 88.8 deg | ss_cold | loop | extracted core |
| common-mode loops' phase margin | 55 deg | 84.7 deg | ff_hot | loop | extracted core |
| feedback amplifier phase margin, every step | 55 deg | 83.4 deg | ff_hot | fbamp | extracted ea |
| bias start-up after pd | 2 us | 0.124 us | ss_cold | bias | schematic |
| active supply current | 2 mA | 1.10 mA | tt | supply | extracted core |
| power-down current, both supplies and every pin | 1 uA | 0.130 uA | ff_hot | supply | extracted core, sequencer as kit cells |
| full-scale 1 kHz tone, tracking error | 1% | 0.48% | ss_cold, step 3 | tone | extracted core |
| wake-up from a hold pair parked at a rail | 1000 uV | 79.5 uV | ss_cold | precharge | extracted core |
| model wake time against the transistors, same corner | 10% | 0.28% | ss_cold | model | model against extracted core |
| model hold pair at HOLD entry against the transistors | 10% | 0.14% | ff_hot | model | model against extracted core |
| model hold pair's rise in SAMPLE against the transistors | 10% | 3.1% | ff_hot | model | model against extracted core |
| model settling after ready against the transistors | 10% | 4.2% | ff_hot | model | model against extracted core |
| two-tone IMD3 improvement, model alone (stretch) | 30 dB | 35.7 dB | ss_cold | model | model |
| gain step error, model alone (stretch) | 0.1 dB | 0.042 dB | ss_cold | model | model |
| sequencer testbench failures | 0 | 0 |  | sequencer | RTL |
| sequencer outputs unknown after reset | 0 | 0 |  | sequencer | RTL |
| routing, antenna and kit DRC violations after the flow | 0 | 0 | | flow | flow |
| setup slack, slow corner, 5% derate | 0 ns | 78.8 ns | | flow | flow |
| setup slack, fast corner, 5% derate | 0 ns | 79.3 ns | | flow | flow |
| hold slack, slow corner, 5% derate | 0 ns | 0.363 ns | | flow | flow |
| hold slack, fast corner, 5% derate | 0 ns | 0.115 ns | | flow | flow |

Each drawn cell also passes its own configuration in `signoff/` (the same
clean-clone run): zero DRC errors in the kit's deck, an LVS match, and one
row simulated on the extracted cell at every corner.

| cell | area | own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ea | 82,740 um2 | auxiliary to main transconductance, 0.027 to 0.041 | 0.0337 | 0.0305 | 0.0375 |
| ost | 48,441 um2 | Gm, 3.4 to 4.6 uS | 3.98 uS | 3.67 uS | 4.35 uS |
| hold_switch | 1,365 um2 | both hold nodes' leakage, at most 1.48 pA | 0.039 pA | 0.003 pA | 0.89 pA |
| hold_cap | 34,705 um2 | each node against four schematic units, within 2% | 0.64% | 0.58% | 0.71% |

![Drawn core: ea, ost, hold_switch and hold_cap](doc/plots/core_layout.png)

The picture is made by `make layout-plot` from the drawn cells. The loop,
drift, tone and fbamp benches take their operating points from settled
transients, because Newton fails on the whole core, and each prints how far
its main nodes still move. The loop bench compares two points of each state
taken 10 us apart (at most 0.18 uV in this run), and the others run on from
the point. The loop bench brings vdd up behind a soft start after the logic,
as a wake-up does.
The supply bench runs only what its corner's row needs. At tt the
co-simulated macro wakes up and gives the active current in CLOSE. At ff_hot
a macro with the core extracted as above and the sequencer as its
synthesized kit cells (`make cells`) stays powered down from its power-up
with the clock running, and the power-down current counts both supplies and
every pin source, each pin driven through 1 kOhm, with the baseband common
mode 0.2 V above and 0.2 V below the demodulator's vdd/2. The larger of the
two cases is the figure. The drift bench takes the hold pair's common mode
from a wake-up of its own up to HOLD entry, and refers each hold node's
leakage with k and the hold capacitance of the extracted blocks at the same
corner. `signoff/pending` lists every open item.

The plot below is made by `make wakeup` (ngspice through `signoff sim`, tt).
The input-referred offset stays at zero until ready, because the modulator
is muted, and settles within 1.1 us after it.

![Wake-up at tt](doc/plots/wakeup.png)

## Use

Run the main job, a wake-up at the typical corner that prints its figures and
plots it to `doc/plots/wakeup.png`:

    make wakeup

Pass the tests (unit tests of the measurement scripts, then `signoff run` on
every configuration in `signoff/`):

    make test

One bench at one corner, or one block bench:

    make bench BENCH=loop CORNER=ss_cold
    make block BENCH=ea_ota_ac CORNER=tt

Draw the core cells into `build/gds/` (this comes with `make test`), and
redraw the picture of the core in `doc/plots/core_layout.png`:

    make layout
    make layout-plot

Place and route the sequencer through the stock OpenROAD flow on ihp-sg13g2
on two cores, and check the routed layout with the kit's DRC on one core.
The run takes about 4 minutes in a temporary folder (2 for the flow and 2
for the DRC). It prints the count of routing, antenna and DRC violations,
the DRC count alone, and the worst setup and hold slack at both the slow
and the fast corner, all with a 5% derate:

    python3 scripts/flow_run.py

The DRC is the kit's own runner, `libs.tech/klayout/tech/drc/run_drc.py`
under `$PDK_ROOT/ihp-sg13g2`, with every table of the main rule set
(`ihp-sg13g2.drc`), the extra rules (`rule_decks/sg13g2_maximal.drc`), the
antenna rules (`antenna.drc`) and the density rules (`density.drc`). It
takes the place of the platform's minimal deck (`sg13g2_minimal.lydrc`),
which the flow's `make drc` would run. The count leaves out nine rules, the
global minimum densities AFil.g, GFil.g, M1.j to M5.j, TM1.c and TM2.c,
because fill is added on the whole chip and the block alone, with filler
cells only, misses all nine. The script prints them apart. Every other rule
is counted, the slit density rules (Slt.i) included, with every switch of
the runner on (front end, back end, pins, forbidden layers, off-grid and
angle checks, recommended rules, filler and latch-up rules). LVS is not run, because the
platform gives the flow no LVS deck and `make lvs` writes only a line
saying so.

Compile the behavioural model of one channel (`model/emmloop.va`) with
OpenVAF into `build/model/emmloop.osdi`, which `make test` also does. The
model bench takes its parameters from block runs at each corner, with each
block biased from its own sink of the bias block as in the macro, prints
each with its source, and compares the model's wake-up with the
transistors'.
The specification's row model_wake compares the wake times, but ready comes
from the same sequencer counts in both views, so it mostly checks the
sequencer's timing. The rows model_hold, model_hold_rise and model_settle
compare what the model predicts: the hold pair's differential at HOLD entry,
its time to 90% of that value in SAMPLE, and the settling time from ready to
the 1 mV band, each within 10% of the transistors at the same corner. The
datasheet describes the model:

    make model

Synthesize the sequencer to the kit's standard cells and write it as a SPICE
subcircuit in `build/sequencer/`, which the supply bench simulates for the
power-down current. `make test` builds it too:

    make cells

Run the block benches at the crossed corners (slow and cold at 3.6 V, fast
and hot at 3.0 V, slow transistors with fast passives and the reverse, and
the two skewed corners). This is a longer sweep outside CI, and its last
results are given in the design notes:

    make crossed

The datasheet's plots and electrical table are made from a finished
`signoff run` of `signoff/emmloop.toml`, by default the one that `make test`
leaves in `build/signoff/emmloop`. Give another run's folder with `RUN`. The
plots are the wake-up at tt, ss_cold and ff_hot, the offset of every mismatch
sample before and after cancellation, and the Cartesian loop gain at each
gain step at tt, written to `doc/plots/`. The table goes between the two
marker lines of `doc/datasheet.md`, with each row's limit, its value at each
corner, and its source, and the command fails if either marker is missing:

    make plots RUN=/path/to/build/signoff/emmloop
    make datasheet-table RUN=/path/to/build/signoff/emmloop

Neither target runs a simulation, and CI runs neither.

Find the offset correction range at tt, ss_cold and ff_hot. The sweep adds
an offset to the baseband source of the whole macro's wake-up, in both signs
and outward in 10 mV steps, until the input-referred residual leaves its
1 mV limit, and then splits the gap around each edge down to 1 mV. It finds
two edges a side: that of the full range, where every row holds (residual,
key-up within 1 mV, and the hold pair within the 0.3 V split at which drift
is judged), and that of the wider null range, where the residual alone
holds. The three corners run side by side, and each round is one `signoff
sim` of the wakeup bench with one point of each sign on two cores. Every
point, failures included, goes to `doc/offset_range.md`, and `python3
scripts/offset_range.py --report-only` writes that page again from the kept
runs in `build/runs/offset_range/`. The last sweep took 101 to 109 minutes a
corner beside other runs:

    make offset-range

The project needs `signoff`, the sign-off tool installed on the machine, with
ngspice, OpenVAF, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and
OpenROAD-flow-scripts under `$FLOW_HOME`. The last
line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every miss is listed in `signoff/pending`, which `make
test` prints first.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vdd_digital | supply | 1.08 to 1.32 V | sequencer and level-shifter low side |
| inp, inn | in | analog | baseband input, common mode vdd/2 +- 0.2 V, 2 Vpp differential full scale, held at its zero code until ready |
| fbp, fbn | in | analog | demodulator output |
| outp, outn | out | analog | to the modulator, 2 pF per side, muted until ready |
| pd | in | 1.2 V | power-down, active high, asynchronous |
| clk | in | 1.2 V | 10 MHz reference clock |
| cal_en | in | 1.2 V | offset calibration during wake-up |
| gain[1:0] | in | 1.2 V | feedback amplifier step, 0.5 dB each |
| ready | out | 1.2 V | loop closed, enables the modulator |

pd must stay high until both vdd and vdd_digital are within their ranges.
The bias_ok flag only tells that the bias current has started, which happens
near 2 V, so a wake-up during a supply ramp would take its null with the
amplifier out of its range. cal_en and gain[1:0] are captured in the first
clock cycle after the reset synchroniser releases, which is 0.2 to 0.3 us
after pd falls, and must be steady from pd falling until then. The gain step
stays fixed until the next power-down, because the null includes the
demodulator's offset at the step in force.

## Wake-up sequence

| state | cycles | ost | hold switch | Cf | ready |
|---|---|---|---|---|---|
| OFF (pd high) | | off | open, hold nodes shorted together | out, shorted | 0 |
| BIAS | 25, and until bias_ok | parked at vcm | open, hold nodes precharged to vcm | out, shorted | 0 |
| SAMPLE | 110 | on | closed | out, shorted | 0 |
| HOLD | 5 | on in the first cycle, then parked | open | out | 0 |
| CLOSE | until pd | parked | open | in | 1 |

In OFF the OTA outputs are left free and the feedback amplifier's strings
are opened at their inputs, so no DC current flows between the baseband and
demodulator pins.

With cal_en low the sequencer goes from BIAS to CLOSE and the hold nodes stay
at the reference.

In OFF the sequencer's supply is switched off as well, because its kit
cells would leak most of the power-down budget at ff_hot. A thick-oxide
switch takes that supply from vdd_digital while pd is low, and a clamp holds
it at vss while pd is high. Always-on gates hold the sequencer's outputs at
their OFF levels, and the clock pin enters an OR gate with pd, so the clock
can keep running into a powered-down macro. When pd falls, the sequencer's
reset is held while its supply comes up. The design review's cases R20 to
R22 on this part are open: at every wake-up the always-on gates let go
before the sequencer has power, so cf_short drops low for 1 to 3.5 ns, and
with the cells' own load on the supply the reset ends at 66 to 78% of
vdd_digital. `signoff/pending` lists them.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit per block, and the top level, with the sequencer co-simulated and as kit cells |
| layout/ | the klayout.db script that draws ea, ost, hold_switch and hold_cap on the kit's PCells |
| rtl/ | the wake-up sequencer in SystemVerilog |
| model/ | the behavioural model of one channel in Verilog-A |
| flow/ | the sequencer's OpenROAD configuration, constraints and track and report scripts |
| benches/ | ngspice decks of the sign-off benches, the bench loop, block benches in blocks/, the model bench's decks in model/, and the sequencer's Icarus testbenches in sequencer/ |
| scripts/ | measurements that read the benches' waveforms, the model, drift and supply benches, the sequencer's bench runner, the flow run, the offset-range sweep, and the plots and electrical table of the datasheet |
| signoff/ | the macro's configuration, one configuration for each drawn cell, the locked limits and the pending list |
| tests/ | unit tests of the measurement scripts, with their inputs in cases/, and the planted faults in faults/ |
| doc/ | datasheet, design review, design notes, the offset correction range, plots |
