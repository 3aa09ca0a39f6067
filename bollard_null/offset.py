"""Zero-signal output of the offset bench in steady state, from frames.txt (vdiff, valid and
clk), printed as 'name = value'."""

import argparse
import os
import sys
from pathlib import Path

from .frames import frame_outputs, transfer_end_outputs, worst_abs
from .post import STILL_LIMIT_MV
from .waveform import MeasurementError, environment_float, read_wrdata

# the second frame follows one at its own ambient and is the one read
FRAMES = 2
READ_FRAME = 1


def offset_mv(time, vdiff, valid, clock, vddl):
    """Held output of the read frame in mV, signed, after the frame bench's stillness check."""
    threshold = 0.5 * vddl
    vout = frame_outputs(time, vdiff, valid, clock, FRAMES, threshold)
    held = transfer_end_outputs(time, vdiff, valid, clock, FRAMES, threshold)
    still_mv = worst_abs(held - vout) * 1e3
    if still_mv > STILL_LIMIT_MV:
        raise MeasurementError(
            f"the output moved {still_mv:.3g} mV in the cycle after valid fell "
            f"(at most {STILL_LIMIT_MV} mV), so the held value is not the frame's")
    return vout[READ_FRAME] * 1e3, still_mv


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding frames.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--vddl", type=float, default=environment_float("SIGNOFF_VDDL"),
                        help="logic supply, for the valid threshold (default: $SIGNOFF_VDDL)")
    args = parser.parse_args(argv)
    try:
        if args.dir is None:
            raise MeasurementError("no run folder: give --dir or set SIGNOFF_DIR")
        if args.vddl is None or args.vddl <= 0:
            raise MeasurementError("no logic supply: give --vddl or set SIGNOFF_VDDL")
        time, (vdiff, valid, clock) = read_wrdata(Path(args.dir) / "frames.txt", 3)
        offset, still_mv = offset_mv(time, vdiff, valid, clock, args.vddl)
        print(f"still_mv = {still_mv:.6g}")
        print(f"offset_mv = {offset:.6g}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
