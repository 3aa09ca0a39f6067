"""Figures of the frame benches, from frames.txt (vdiff, valid and clk), printed as 'name = value'."""

import argparse
import os
import sys
from pathlib import Path

from .frames import (frame_outputs, gain_error_pct, gain_mv_per_na, inl_percent,
                     transfer_end_outputs, worst_abs)
from .waveform import MeasurementError, environment_float, read_wrdata

# beacon current of each frame, in nA, as the decks drive it
FRAME_PLANS = {
    "frame": [250],
    "gain": [250, 0, 500],
    "ambient": [250, 250],
    "linearity": [0, 0, 125, 250, 375, 500],
    "test_mode": [0, 0, 250, 0, 250],
    "startup": [250, 250, 250],
}


def figures(bench, vout):
    if bench == "frame":
        return {"vout_mv": vout[0] * 1e3}
    if bench == "gain":
        return {"gain_mv_per_na": gain_mv_per_na(FRAME_PLANS["gain"][1:], vout[1:])}
    if bench == "ambient":
        return {"shift_mv": abs(vout[1] - vout[0]) * 1e3}
    if bench == "linearity":
        return {"inl_pct": inl_percent(FRAME_PLANS["linearity"][1:], vout[1:])}
    if bench == "test_mode":
        optical = vout[2] - vout[1]
        test = vout[4] - vout[3]
        return {"gain_error_pct": gain_error_pct(test, optical),
                "optical_step_mv": optical * 1e3, "test_step_mv": test * 1e3}
    if bench == "startup":
        return {"first_frame_error_mv": abs(vout[0] - vout[2]) * 1e3}
    raise MeasurementError(f"no frame plan for bench {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FRAME_PLANS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding frames.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--vddl", type=float,
                        default=environment_float("SIGNOFF_VDDL"),
                        help="logic supply, for the valid threshold (default: $SIGNOFF_VDDL)")
    args = parser.parse_args(argv)
    try:
        if args.dir is None:
            raise MeasurementError("no run folder: give --dir or set SIGNOFF_DIR")
        if args.vddl is None or args.vddl <= 0:
            raise MeasurementError("no logic supply: give --vddl or set SIGNOFF_VDDL")
        time, (vdiff, valid, clock) = read_wrdata(Path(args.dir) / "frames.txt", 3)
        plan = FRAME_PLANS[args.bench]
        vout = frame_outputs(time, vdiff, valid, clock, len(plan), 0.5 * args.vddl)
        held = transfer_end_outputs(time, vdiff, valid, clock, len(plan), 0.5 * args.vddl)
        for index, value in enumerate(vout, start=1):
            print(f"frame{index}_vout_mv = {value * 1e3:.4f}")
        print(f"still_mv = {worst_abs(held - vout) * 1e3:.6g}")
        for name, value in figures(args.bench, vout).items():
            print(f"{name} = {value:.6g}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
