#!/usr/bin/env python3
"""Hold-node drift at the common mode that the wake-up leaves."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import DECKS, ROOT, Runner, ea_deck, transistor_wakeup_deck  # noqa: E402
from wake_measure import MeasureError  # noqa: E402

# time in hold that the drift row names
HOLD_TIME = 0.1
# hold-pair split at the edge of the correction range (+-20 mV at the input)
HOLD_SPLIT = 0.3
# HOLD is entered about 15.8 us into the wake-up bench, ready rises 0.5 us later
WAKE_STOP = "16.5u"


def referral(rin, rfb, rf):
    """Gain from an error at the summing node to the baseband input."""
    for name, value in (("rin", rin), ("rfb", rfb), ("rf", rf)):
        if not value > 0:
            raise MeasureError(f"{name} = {value} is not positive")
    return 1 + rin / rfb + rin / rf


def drift_uv(leak_p, leak_n, c_hold, aux_ratio, gain, hold_time=HOLD_TIME):
    """Input-referred drift in uV over hold_time from the two hold nodes' leakage.

    The leakages count as opposing, so their magnitudes add. The hold pair's
    differential reaches the OTA input through the auxiliary ratio k, and the
    summing node reaches the baseband input through gain.
    """
    for name, value in (("c_hold", c_hold), ("aux_ratio", aux_ratio), ("gain", gain)):
        if not value > 0:
            raise MeasureError(f"{name} = {value} is not positive")
    return (abs(leak_p) + abs(leak_n)) * hold_time / c_hold * aux_ratio * gain * 1e6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], label="drift")
    print(f"drift: corner {os.environ.get('SIGNOFF_CORNER')}", file=sys.stderr)

    # take the hold pair's common mode from the wake-up, up to HOLD entry
    wake = runner.run("wakeup_to_hold", transistor_wakeup_deck(runner, WAKE_STOP), ["hold_cm_signed_mv"])
    hold_cm = wake["hold_cm_signed_mv"] * 1e-3

    # take k, the network and the hold capacitance from the extracted blocks
    ea = runner.run("ea", ea_deck(runner.netlist), ["aux_ratio", "rin", "rfb", "rf"])
    hold = runner.run("hold", (DECKS / "hold.sp").read_text(), ["c_hold"])
    gain = referral(ea["rin"], ea["rfb"], ea["rf"])

    # place the pair there in CLOSE and read each node's leakage
    (folder / "drift_params.spice").write_text(f".param hold_cm = {hold_cm:.6g} hold_split = {HOLD_SPLIT:g}\n")
    leak = runner.run("leakage", (ROOT / "benches" / "drift.sp").read_text(),
                      ["leak_p_pa", "leak_n_pa", "outer_p_mv", "outer_n_mv", "pa_peak_v", "settle_mv"])

    drift = drift_uv(leak["leak_p_pa"] * 1e-12, leak["leak_n_pa"] * 1e-12, hold["c_hold"], ea["aux_ratio"], gain)
    print(f"hold_cm_mv = {hold_cm * 1e3:.6g}")
    print(f"hold_split_v = {HOLD_SPLIT:g}")
    print(f"aux_ratio = {ea['aux_ratio']:.6g}")
    print(f"c_hold_pf = {hold['c_hold'] * 1e12:.6g}")
    print(f"referral = {gain:.6g}")
    for name, value in leak.items():
        print(f"{name} = {value:.6g}")
    print(f"drift_uv = {drift:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, KeyError) as error:
        print(f"drift_bench: {error}", file=sys.stderr)
        sys.exit(1)
