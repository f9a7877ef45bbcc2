Design review
=============

The plan was reviewed before any design work by reading it against the
specification and the locked limits, with each failing case worked by hand
from the plan's own numbers. A second reading of the plan added the cases S1
to S3, a review of the first cut added R11 to R16, and a review of the
revised plan added R17 to R19. A review of the sequencer's switched supply
added R20 to R23, of which R20 to R22 are open. A review of the release
added R24 to R40, a review of the second release's plan added R43 to R46,
and a reading of the datasheet against the drift row added R47, which this
table also holds. The table gives each case, the fix taken and the test or
run that covers it now, by bench name.
The review cases at the slow and fast corners are listed under R15.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - An inverting feedback amplifier makes the Cartesian loop positive
       (loop gain +100), and a 0.1 mV residual runs away within 4 us of ready.
     - The feedback amplifier's outputs cross into the summing nodes. The
       stages are +1, -50 and +2, so the loop gain is -100.
     - ``loop_sign`` prints ``loop_gain_100hz`` (row ``loop_sign``, -150 to
       -50 at tt), and the planted fault ``feedback_not_crossed`` is caught
       by it. ``wakeup`` at tt measures the last instant above 1 mV after
       ready.
   * - R2
     - high
     - A power amplifier compressed at 0.7 of full scale peaks below the
       loop's demand, and past its peak the loop turns positive and latches.
     - The bench amplifier has its 1 dB point at full scale and is flat past
       the cubic's peak (1.17 of full scale).
     - ``tone`` at tt and ss_cold runs a full-scale 1 kHz tone through the closed loop
       at steps 0 and 3 and prints the amplifier output's deviation from
       -2/G times the input (row ``tone_tracking``, 1% of full scale) and
       the OTA's peak output (row ``tone_swing``, 0.7 V). The bench loop
       (``benches/bench_loop.spice``) clamps the cubic at its peak.
   * - R3
     - high
     - gain[1:0] acting at once moves the demodulator offset's share of the
       null, and the residual grows to 1.14 mV.
     - gain[1:0] is latched when pd falls, as cal_en is.
     - ``wakeup`` sets the gain pins to step 3 at 19 us, after ready, and
       takes ``residual_uv`` at 23 to 24 us.
   * - R4
     - high
     - With the ost only switched off in CLOSE, the hold switch's outer node
       drifts to vdd and the PMOS leaks about 15 pA at 85 C.
     - The ost outputs are parked at the reference in every state but
       SAMPLE, so both switch devices stay more than 1.3 V into cut-off.
     - ``drift`` at ff_hot prints the outer nodes against the reference
       (``outer_p_mv``, ``outer_n_mv``) and each hold node's leakage
       (``leak_p_pa``, ``leak_n_pa``).
   * - R5
     - high
     - A 100 us vdd ramp with pd low lets the fixed counts end SAMPLE with
       vdd at 0.41 V.
     - BIAS ends only when bias_ok is high. pd must be high while
       vdd_digital ramps. See S2 for the stronger rule.
     - ``bias`` prints ``ramp_us``. The Icarus testbench ``sequencer``
       powers a second sequencer up with pd low and holds bias_ok low for
       200 cycles (row ``sequencer_bench``). Icarus starts the flops
       unknown, and they fall to OFF, so the case shows the logic after
       power-up, not the flops' real start state, which only the rule on pd
       covers.
   * - R6
     - high
     - The clock runs in power-down and 13 flops draw 2.6 uA from
       vdd_digital, which d_cosim does not show.
     - pd gates the clock ahead of every flop in sg13g2_lgcp_1, and ahead
       of the clock pin's first gate in sg13g2_or2_1. The synthesized cells
       still leak about 0.8 uA at ff_hot, so a thick-oxide switch cuts
       their supply in power-down, always-on gates hold their outputs, and
       their reset lasts until the supply is back.
     - ``supply`` at tt and ff_hot runs a second macro with the sequencer
       as its synthesized sg13g2 cells, powered down from its power-up with
       the clock running, and prints ``pd_ua`` with both supplies counted
       (row ``pd_current``). The block bench ``sequencer_supply`` prints
       the switched supply's rise, droop and power-down current and the
       rail at the end of the reset.
   * - R7
     - medium
     - After a long power-down the hold pair may sit at a rail, and a weak
       divider leaves it 0.7 V low at SAMPLE entry.
     - A reference buffer of 10 kOhm or less precharges the hold pair in
       BIAS.
     - ``precharge`` at every corner starts the hold pair at 0 V and at vdd
       (``hold_level`` 0 and 1) and prints the residual of each (row
       ``precharge``).
   * - R8
     - medium
     - At an OTA bandwidth of 15 MHz the sampling loop's margin is 54.5
       degrees.
     - The OTA keeps 28 MHz or more with Cf out.
     - ``loop`` prints ``sample_pm_deg`` (row ``sample_pm``).
   * - R9
     - medium
     - Parking the ost and opening the hold switch on one edge costs 0.36 mV
       for each 10 ns of overlap.
     - The switch opens in the first HOLD cycle and the ost is parked from
       the second.
     - ``offset`` prints ``hold_step_uv``, the hold-pair differential across
       HOLD entry, and row ``hold_entry`` runs it with 15 mV of added source
       offset at ss_cold.
   * - R10
     - low
     - An error at the OTA input reaches the baseband input multiplied by
       2.02, which doubles the drift estimate.
     - Budgets are input-referred, and the leakage budget is 0.3 pA per hold
       node.
     - ``drift`` refers its figure to the baseband input (1/30, then 2.02).
   * - S1
     - high
     - bias_ok swings to vdd and would drive a thin-oxide gate of the
       1.2 V synchroniser at up to 3.6 V.
     - level_shift holds a down shifter: two sg13_hv inverters supplied from
       vdd_digital.
     - Every whole-macro bench (``wakeup``, ``offset``, ``drift``,
       ``supply``) runs bias_ok through it.
   * - S2
     - high
     - With pd low, a 10 ms vdd ramp starts the bias near 2 V, and the null
       is taken with the OTA out of its supply range. bias_ok cannot tell.
     - pd must stay high until both vdd and vdd_digital are within their
       ranges. The claim that bias_ok covers a supply ramp is dropped.
     - The rule stands in the README's port table. ``bias`` prints
       ``ramp_us``.
   * - S3
     - medium
     - Rows that the specification sets on the extracted core could pass on
       schematics, and the 2 MOhm network is never drawn.
     - ea is drawn whole, with ea_network, and the wake-up and loop benches
       run on the extracted netlists of every drawn cell.
     - ``wakeup``, ``offset`` and ``loop`` simulate the extracted ea, ost,
       hold_switch and hold_cap at every corner, and each drawn cell passes
       DRC, LVS and its own row in its configuration of kind analog.
   * - R11
     - high
     - The hold switch was an NMOS with an NMOS dummy, not the
       dummy-compensated transmission gate, and kept only about 0.3 V of
       overdrive at the top of the hold range at ss_cold and 3.0 V.
     - A transmission gate with a half-size dummy for each device, each
       dummy driven through two inverters from its main gate. The PMOS
       devices sit in an n-well tied to vcm, which keeps their junctions
       within the hold range and their gate-induced leakage low.
     - ``drift`` at ff_hot prints each hold node's leakage and counts both
       as opposing (the sum of their magnitudes). ``hold_switch`` (cell
       configuration) holds that sum to 1.48 pA on the extracted cell at
       every corner. The block bench ``hold_switch`` prints the
       on-resistance over vcm +- 0.3 V (``make block BENCH=hold_switch``
       at ss_cold, and at ff_hot with ``--at vdd=3.0``).
   * - R12
     - high
     - The loop bench's SAMPLE point put the transconductor's outputs near
       0.25 V at ss_cold, and the other corners leaned on 1 GOhm anchors.
     - The point was the transient fallback's unfinished ramp, not a second
       state: from 0 V the common-mode loop recharges the hold pair at about
       13 mV/us, and the fallback stops after 10 us. The transconductor is
       unchanged, and the anchors are gone (see R14).
     - The block bench ``ost`` starts the outputs at 0 V and at vdd at every
       corner and prints where each ends (``cm_end_low_mv``,
       ``cm_end_high_mv``). ``loop`` prints ``sample_pm_deg`` and
       ``cmfb_pm_deg`` at every corner (rows ``sample_pm`` and ``cmfb_pm``).
   * - R13
     - medium
     - The loop bench drove the core's controls from ideal rails.
     - The controls come through level_shift from static logic levels.
     - ``loop`` at every corner.
   * - R14
     - medium
     - Every operating point of the loop, drift and tone benches came from
       ngspice's transient fallback after gmin and source stepping failed
       on singular rppd segment nodes.
     - The simulator options add 1e-15 S from every node to ground
       (``rshunt``), which removes the singular nodes. Newton still fails on
       the whole core, so the loop bench takes each point from a transient
       with ramped supplies, long enough for the hold pair to settle (15 us
       in CLOSE, 250 us in SAMPLE), and prints how far the main nodes move
       between two points of the same state 10 us apart. The drift and tone
       benches start from zero and settle before they measure. In CLOSE the
       loop and tone benches hold the precharge switch on, which no state
       of the sequence does, because a floating hold pair has no operating
       point; its capacitors make it an AC ground either way.
     - ``loop`` prints ``settle_close_mv`` and ``settle_sample_mv``,
       ``drift`` and ``tone`` print ``settle_mv``, and ``fbamp`` prints
       ``op_settle_mv``. ``loop`` prints ``hold_coupling``, the largest
       ratio of the hold pair's differential voltage to the OTA's over the
       error amplifier's sweep; at its top the capacitors, not the switch,
       set the pair's impedance.
   * - R15
     - low
     - The review cases waited for the corners.
     - Run at the corners named below.
     - R2: ``tone`` at tt and ss_cold. R3: ``wakeup`` at every corner. R5:
       ``bias`` (``ramp_us``) at every corner. R7: ``precharge`` at every
       corner. R8: ``loop`` (``sample_pm_deg``) at every corner. R9:
       ``offset`` at ss_cold with 15 mV added to the source offset (row
       ``hold_entry``), which prints ``hold_step_uv``.
   * - R16
     - low
     - Cf is connected at ready while it holds the output's level, so the
       loop carries a key-up transient of a few mV input-referred.
     - None required. The figure is reported.
     - ``wakeup`` prints ``keyup_peak_mv`` at every corner.
   * - R17
     - high
     - Extraction makes the co-simulated transients about 1.8 times slower,
       and CI would pass 40 minutes.
     - The offset bench takes its raw figure from the open loop before
       SAMPLE in the same wake-up, the supply bench ends 9.5 us after the
       power-down, and the configurations run side by side. The loop bench
       injects the sampling loop and the transconductor's common mode in
       the same runs and checks its points without runs of their own; the
       feedback amplifier's bench takes each point from a 6 us transient
       instead of 20 us.
     - The whole CI run is timed at each landing.
   * - R18
     - medium
     - ea was a wrapper with its loop-break pins joined, so a drawn ea would
       be compared with unlike netlists and simulated by no deck.
     - spice/ea.spice defines ea as the open cell with the break-pin pairs
       as ports, and the top level joins them.
     - ``wakeup`` and ``loop``, whose notes no longer list ea as schematic
       once its layout is in.
   * - R19
     - high
     - A slip in a block that the model takes its parameters from, such as
       the auxiliary degeneration drawn at the wrong length, moves the
       model's figures, but the model reads the same faulty block, so
       model_wake still passes and the stretch rows fail nothing.
     - The ea configuration's row ``aux_ratio`` (0.027 to 0.041), a gating
       row on the extracted ea from the short ac bench
       ``benches/cells/ea.sp``, catches such a slip.
     - The ea configuration's fault ``aux_degeneration_length`` draws
       XRdeg_p and XRdeg_n at 76 um instead of 38 um, rebuilds the drawn ea
       (which still passes DRC, LVS and extraction) and is caught by row
       ``aux_ratio``. In ``signoff run signoff/ea.toml --only faults`` the
       extracted ea gave k = 0.0198 at tt, 0.0177 at ss_cold and 0.0223 at
       ff_hot, against 0.0337, 0.0305 and 0.0375 without the fault.
       The model bench prints the ratio that it takes as
       ``param_aux_ratio``.
   * - R20
     - medium
     - The always-on gates on the sequencer's outputs release with pd, when
       the switched supply starts from 0 V, so they pass what the unpowered
       cells show. cf_short, high in OFF, drops to 0 V for 3.2 to 3.5 ns at
       ss_cold, 1.7 ns at tt and 1.0 ns at ff_hot at every wake-up, and
       cfsh_h and cfsh_hb swing with it. The Cf short switch opens briefly
       while Cf is disconnected, so the analog harm is small.
     - Open. A repair was built and taken out again (design notes,
       Sequencer repairs taken out again). Release the gates only after the sequencer has settled into
       reset, for example from a flop on vdd_digital released by the first
       clock edge after the reset ends.
     - A review run of the digital part with the synthesized cells at
       ss_cold, tt and ff_hot, which is not a project bench yet. Listed in
       signoff/pending.
   * - R21
     - low
     - With the cells' own load on the switched supply, it takes 3.7 to
       4.8 ns to reach 90% at ss_cold, and the reset ends with the supply at
       77 to 78% (ss_cold), 76% (tt) and 66% (ff_hot) of vdd_digital. In one
       ss_cold run two flops were still part-way up when the reset ended and
       settled 1.9 ns later to the right values. The block bench
       ``sequencer_supply`` leaves out that load.
     - Open. A repair was built and taken out again (design notes,
       Sequencer repairs taken out again). Release the reset later (two delay cells, or the first clock
       edge once the supply is up), and put the cells' load into the block
       bench.
     - The same review run. Listed in signoff/pending.
   * - R22
     - low
     - The two top levels differ inside the sequencer's subcircuits: the
       co-simulated one has always-on input buffers on cal_en and gain and
       no reset qualifier, so its logic leaves reset 1.3 to 2.9 ns earlier,
       and its output buffers differ. No whole-macro bench runs the reset
       qualifier, and ``tests/test_top_level.py`` skips the sequencer
       bodies.
     - Open. A repair was built and taken out again (design notes,
       Sequencer repairs taken out again). Move the reset qualifier and the input buffering up to the
       emmloop level in both top levels, and drive the co-simulated logic's
       reset from the qualified reset.
     - Listed in signoff/pending.
   * - R23
     - low
     - The supply bench measures the sleeping macro's ready, cf_short, clock
       and switched supply, but neither prints nor checks them, so a missing
       clamp would leave pd_ua judged as valid.
     - The supply bench prints those levels and fails unless the sleeping
       macro is in OFF: ready and the switched supply below half and a tenth
       of vdd_digital, cf_short and the sequencer's clock above half of it.
     - ``supply`` at ff_hot, and the unit tests of its script.
   * - R24
     - high
     - The wake-up left the hold pair's common mode 38 to 57 mV above vcm,
       the n-well of the hold switch's PMOS devices, because the
       transconductor's common-mode loop settled with a time constant of
       about 11 us, and the extracted cell settled 65 mV high. The drift
       bench placed the pair at vcm and referred its figure with k = 1/30
       and 20 pF, so it read low. Run on the release's circuit, the new
       drift bench gave 939 uV at ff_hot (common mode 54.8 mV, 2.15 pA on
       the high node, extracted k 0.0375 and 18.16 pF).
     - The transconductor's trims carry 1.5 uA of each 3.5 uA tail, and
       every mirror is built from whole unit fingers, which puts the loop's
       crossover at 51 to 54 kHz and its equilibrium within a few mV of vcm
       on the extracted cell. The drift bench takes the common mode from a
       wake-up of its own up to HOLD entry, places the pair there at a
       0.3 V split, and refers the leakage with k and the hold capacitance
       of the extracted blocks at the same corner.
     - ``wakeup`` prints ``hold_cm_mv`` at every corner (row ``hold_cm``,
       10 mV). ``drift`` at ff_hot (row ``drift``) prints the common mode,
       k, the hold capacitance and each node's leakage. The extracted
       hold_switch gives its shorted PMOS dummies as = 0 and ps = 0. The
       kit's sg13_hv_pmos wrapper (sg13g2_moshv_mod.lib) then computes
       both diffusions from w, ng and its z1 and z2, which for the 0.8 um
       dummies gives 0.272 um2 and 2.28 um each, the schematic's
       values, so no diffusion is left out of the leakage (checked by
       reading the wrapper and the netlist that signoff extracts).
   * - R25
     - high
     - In power-down the OTA outputs sat at vss and Rf joined them to the
       summing nodes, so a baseband source and a demodulator that hold
       their common mode pushed current into the macro, which the supply
       bench did not count.
     - Nothing parks the OTA outputs in power-down. Every device on them is
       then cut off, and Rf carries no current once they have settled at
       the inputs' common mode. A switch in series with Rf was tried first.
       Each cut stalled some of the loop bench's transient operating
       points, until the bench brought vdd up behind a soft start after
       the logic (design notes, Power-down through the pins).
     - ``supply`` at ff_hot runs the kit-cell macro asleep with every input
       pin driven through 1 kOhm, and counts both supplies and every pin
       source by its magnitude (row ``pd_current``). ``loop`` at every
       corner shows that the closed core's operating points converge with
       the outputs free.
   * - R26
     - medium
     - Cf was connected at ready holding 0 V instead of the
       output-to-summing-node voltage, so the output stepped by about half
       the nulled offset: 3.5 to 4.3 mV input-referred at nominal offsets.
     - Not fixed. Both plates of Cf held by matched PMOS followers until
       CLOSE took the step as Cf connects to about 0.1 mV (schematic, tt)
       and the key-up to 2.0 mV at tt, but the closed core's transient
       operating points then failed at ss_cold and ff_hot, so the release's
       Cf network is back. Most of the key-up that the followers left is
       the sampling loop's own settling error at ready, which the closing
       loop carries at about twice its OTA-output level (design notes,
       Key-up).
     - ``wakeup`` prints ``keyup_peak_mv`` at every corner (row ``keyup``,
       1 mV), and ``make offset-range`` reports it at each point. The row
       is not met and is listed in signoff/pending with its attempts.
   * - R27
     - low
     - The sequencer's clock keeps toggling through CLOSE.
     - Open. A clock gate on the registered ready was built and passed the
       sequencer bench, but was taken out again with the reset repairs
       (design notes, Sequencer repairs taken out again).
     - Listed in signoff/pending.
   * - R28
     - low
     - The error amplifier reached 72.9 MHz at ss_cold against a 10 MHz
       floor, and about 0.5 mA of the active current did no work.
     - Open. The OTA resized to 80 uA a side (552 to 393 uA at tt,
       schematic, block bench ``ea_ota_ac``, degeneration 38 to 55 um to
       keep k) was taken out with the power-down repairs, after the
       clean-clone loop bench failed a CLOSE point at tt with both in. The
       open-loop gain of 66 dB against the 2 MOhm Rf load sets the floor of
       the main transconductance, so the bandwidth with Cf out would stay
       near 90 MHz.
     - ``loop`` at every corner, ``supply`` at tt, and the block benches
       ``ea_ota_ac`` and ``ea_noise`` (noise before and after in the
       datasheet).
   * - R29
     - low
     - The sampling loop left about 1.2% of the raw offset at ss_cold, and
       the correction range was swept at tt only.
     - ``make offset-range`` sweeps every corner and gives both the full
       range, in which every row holds, and the wider range of the null.
     - ``make offset-range`` outside CI, run at ac26015: null range -50 to
       +40 mV (tt), -41 to +31 mV (ss_cold) and -59 to +49 mV (ff_hot) of
       source offset; the full range is a few mV near -4 mV at tt and
       ff_hot and empty at ss_cold, held by the key-up row. The sampling
       loop's crossover at each corner is printed by ``loop`` as
       ``sample_crossover_khz``.
   * - R34
     - high
     - model_wake compares wake times in which ready comes from the same
       sequencer counts in both views (14.40 us), so only about 1 us of
       15.4 us is analog, and a wrong hold capacitance or transconductor
       Gm in the model moved it by less than 0.1%.
     - Three rows of the project's own compare what the model predicts,
       taken from the same two wake-ups of each corner: the hold pair's
       differential at HOLD entry (``model_hold``), its time from SAMPLE
       entry to 90% of that value (``model_hold_rise``) and the time from
       ready to the 1 mV band (``model_settle``), each within 10% of the
       transistors. model_wake stays as the specification's row.
     - ``model`` at c62c6bd at tt, ss_cold and ff_hot (model against
       extracted core): model_hold 0.120, 0.074 and 0.140%,
       model_hold_rise 2.58, 3.00 and 3.12%, model_settle 4.16,
       4.02 and 4.20%. The ff_hot misses at 42a71a7 (12.0% and
       15.4%) came from the characterisation bias and were closed with
       R36. The planted fault ``ost_gm_one_output`` reads the
       transconductor's Gm from one output (gm_ost 1.99 uS instead of
       3.98 uS at tt). On a copy of c62c6bd with the patch applied it is
       caught by ``model_hold_rise`` at tt (72.5%, model 6.81 us against
       3.95 us), while model_wake (0.35%), model_hold (4.0%) and
       model_settle (5.1%) pass with it.
   * - R35
     - medium
     - The flow judged setup at the slow corner and hold at the fast corner
       only, and counted violations with the platform's minimal DRC deck
       (79 rule outputs against 493 in the maximal one) without saying so.
     - The flow script reports and judges setup and hold at both corners,
       and checks the routed layout with the kit's DRC runner (main and
       extra rules, antenna and density rules), of which only the nine
       global density rules are left out of the count. The README and the
       datasheet name the deck and these exclusions.
     - ``flow`` prints ``setup_slack_ns``, ``setup_slack_fast_ns``,
       ``hold_slack_slow_ns``, ``hold_slack_ns`` and ``drc_violations``
       (rows ``setup_slack``, ``setup_slack_fast``, ``hold_slack_slow``,
       ``hold_slack``, ``flow_drc`` and ``flow_violations``).
       ``signoff sim signoff/emmloop.toml flow`` at f410512 gave 78.77,
       79.34, 0.363 and 0.115 ns and no marker, in 4.2 minutes. Unit tests
       in ``tests/test_flow_run.py``.
   * - R36
     - medium
     - The datasheet said that every model parameter came from block runs,
       but t_bias, r_cfsh and g_leak were fixed, and the decks' bias was
       described wrongly. The decks biased their blocks with about 10 uA
       at every corner, where the bias block gives 7.6 to 13.4 uA.
     - t_bias comes from a bias deck (``benches/model/bias.sp``, the bias
       block's 1% start-up over ln(100)), g_leak from the hold switch's
       leakage bench at the corner, and r_cfsh from ea.sp, probed at Cf's
       switched plate. The remaining fixed values are listed in the
       datasheet with their reasons, and the bench fails on a model
       parameter that has neither. Every deck that needs a bias current
       hangs its block on the sink of a powered-up bias block that feeds
       it in the macro (``benches/model/bias_harness.spice``), and the
       datasheet gives each deck's ib and vcm as they are.
     - ``model`` prints each ``param_NAME`` with its source and writes
       ``model_parameters.md`` in its run folder. At 42a71a7 t_bias was
       25.5, 26.9 and 24.2 ns and g_leak 0.142, 0.018 and 2.98 pS at tt,
       ss_cold and ff_hot. At c62c6bd it prints the bias block's current
       into each block (``bias_ea_ua``, ``bias_ost_ua``,
       ``bias_fbamp_ua``): 10.05, 10.04 and 10.05 uA at tt, 7.59 uA into
       each at ss_cold and 13.39, 13.38 and 13.39 uA at ff_hot, against
       bias.sp's ``bias_block_ua`` (10.04, 7.59 and 13.38 uA). Unit
       tests in ``tests/test_model_bench.py`` check that each deck takes
       its ib from the bias block's sink and that a block run whose
       operating point falls back to a pseudo-transient fails.
   * - R37
     - low
     - The design notes said their figures were from schematic runs, but
       many are extracted or from the flow, and the README's results table
       gave no view per row.
     - Each figure of the design notes gives its view and run, beside it or
       at the head of its section, and says so where the repository does
       not record the run. The README's table has a view column and names
       the run of each group of rows.
     - Reading the documents.
   * - R38
     - low
     - The error amplifier's netlist called the auxiliary pair's gm of
       0.24 mS small next to 1/Rdeg, which is about 85 uS.
     - The comment now gives each side as 1/(Rdeg + 1/gm), about 62 uS at
       tt, with Rdeg three quarters of it. No device changed.
     - Reading ``spice/ea_ota.spice``.
   * - R39
     - low
     - A unit test case held a trimmed copy of a kit cell.
     - The case holds a made-up gate, demo_nand2, and the test checks the
       same conversion with it.
     - Reading ``tests/cases/cells_small.spice``; ``tests/test_cell_netlist.py``.
   * - R40
     - low
     - The wake_error_pct formula had no unit test.
     - The model bench computes every percent error in one function that
       refuses a reference below its floor (1 mV, 10 ns).
     - ``tests/test_model_bench.py``: known answers, a factor of 2 in
       either figure, the reference as the denominator, a swapped sign of
       the hold pair, and tiny or non-finite references. The sequencer's
       reference model, the other half of R40, is open: a model written
       from the wake-up table was built and taken out again with the
       sequencer repairs (design notes, Sequencer repairs taken out
       again), and is listed in signoff/pending.
   * - R43
     - high
     - Holding only Cf's summing-node plate would leave the OTA driving
       20 pF in SAMPLE, and sample_pm would fall to 30 to 40 degrees.
     - The followers of R26 held both plates, so the OTA drove no Cf until
       CLOSE. With the release's network back, Cf stays shorted on the
       output side through SAMPLE, and the OTA drives only its plate's
       parasitic capacitance.
     - ``loop`` prints ``sample_pm_deg`` at every corner (row
       ``sample_pm``).
   * - R44
     - medium
     - With Rf opened, inp still reached fbp in power-down through Rin,
       Rfb and the feedback amplifier's string, about 1.5 uA a side at
       ff_hot with the baseband common mode at vdd/2 + 0.2 V.
     - A thick-oxide transmission gate at the input end of each string,
       open in power-down, with the input segments shortened by its
       140 Ohm. The output end has no gate.
     - ``supply`` at ff_hot with the baseband common mode at vdd/2 + 0.2 V
       and at vdd/2 - 0.2 V against the demodulator at vdd/2 (row
       ``pd_current``), and ``loop`` at every corner.
   * - R45
     - medium
     - CI was bound by total work, not by its longest run: about 260
       core-minutes, over the 240 that 30 minutes on 8 cores allows, and
       the offset bench's 30 wake-ups were half of it.
     - Not met. The loop bench's points now start behind a soft start and
       take about 3 minutes a corner instead of 7 to 24, the supply bench
       runs only what its corner's row needs, and each wake-up stops once
       its figure is taken. The new model rows, the planted model fault
       (the model bench at three corners) and the kit's full DRC in the
       flow added work, and the offset bench's 31 co-simulated wake-ups
       take about 6 minutes each when eight run side by side.
     - The whole ``.ci/run`` on a clean clone of ba2cfb5: 2946 s (49.1
       minutes) on 8 cores, 650 s of it in the macro's planted faults. The
       largest benches were offset (146 core-minutes), fbamp (35, of which
       18.4 minutes is its ss_cold run alone), precharge (26), model (25)
       and wakeup (16).
   * - R46
     - low
     - ready and cf_connect are registered from state == CLOSE, one edge
       after CLOSE is entered, so a clock gate closed on state == CLOSE
       would block that edge and ready would never rise.
     - Open, with R27.
     - Listed in signoff/pending.
   * - R47
     - low
     - The datasheet read the +-20 mV design range as the baseband source's
       allowance, and gave its ranges without saying nominal matching.
     - The datasheet names it as the whole nulled offset.
     - ``drift`` at ff_hot judges the row at the range's 0.3 V split (row
       ``drift``). The wording has no test.
