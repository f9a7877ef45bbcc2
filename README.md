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

Figures from the schematic (transistor level with estimated wire loads),
simulated with ngspice through the `signoff` tool. No block is drawn yet, so
no figure comes from an extracted layout. Each row names the bench that
makes it. The full table, with every corner, is written to
`build/signoff/emmloop/spec/table.md` by a run of `make test`.

| figure | limit | tt | run |
|---|---|---|---|
| input-referred offset after wake-up | 1000 uV | see `make test` | `wakeup` |
| wake-up time, pd to offset within 1 mV | 20 us | see `make test` | `wakeup` |
| active supply current | 2 mA | see `make test` | `supply` |

## Use

Run the main job, a wake-up at the typical corner that prints its figures and
plots it to `doc/plots/wakeup.png`:

    make wakeup

Pass the tests (unit tests of the measurement scripts, then `signoff run` on
every configuration in `signoff/`):

    make test

One bench at one corner:

    make bench BENCH=loop CORNER=ss_cold

The project needs `signoff`, the sign-off tool installed on the machine, with
ngspice, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. The last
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

With cal_en low the sequencer goes from BIAS to CLOSE and the hold nodes stay
at the reference.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit per block, and the top level |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | ngspice decks of the sign-off benches, the bench loop, and block benches in blocks/ |
| scripts/ | measurements that read the benches' waveforms, and the wake-up plot |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement scripts, with their inputs in cases/ |
| doc/ | design review, design notes, plots |
