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
  the logic as 0 and the flops stayed unknown. The benches now raise pd at
  5 ns, which the logic sees as an edge, and hold it high until the wake-up.
- **The state counts came out short by up to five cycles.** adc_bridge gives
  an unknown level between its two thresholds, and the clock gate passed
  0 to x and x to 1 as two rising edges. The input bridge now has one
  threshold at half of vdd_digital.
