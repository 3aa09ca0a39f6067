"""Figures of the frame benches, from frames.txt (vdiff, valid and clk) and, for the frame
bench, supply.txt (the currents of vavdd and vdvdd), printed as 'name = value'."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .frames import (code_errors_pct, frame_outputs, frame_power_mw, gain_mv_per_na,
                     inl_percent, transfer_end_outputs, worst_abs)
from .waveform import MeasurementError, environment_float, read_wrdata

# the output may move this much in the cycle after valid falls
STILL_LIMIT_MV = 1.0

# injector codes of the test_mode bench, in the order of its frames, first with the
# light at the code's current and then under test
TEST_CODES = [15, 8, 4, 2, 1, 0]
INJECTOR_UNIT_NA = 31.25

# beacon current of each frame, in nA, as the decks drive it; a test frame counts as
# the beacon of its code's current
FRAME_PLANS = {
    "frame": [250],
    "gain": [0, 500],
    "ambient": [250, 250],
    "linearity": [0, 0, 125, 250, 375, 500],
    "test_mode": [code * INJECTOR_UNIT_NA for code in TEST_CODES] * 2,
    "offset": [0, 0],
    "startup": [250, 250, 250],
    "ripple": [0, 0, 0, 0],
}


def figures(bench, vout):
    if bench == "frame":
        return {"vout_mv": vout[0] * 1e3}
    if bench == "gain":
        return {"gain_mv_per_na": gain_mv_per_na(FRAME_PLANS["gain"], vout)}
    if bench == "ambient":
        return {"shift_mv": abs(vout[1] - vout[0]) * 1e3}
    if bench == "linearity":
        return {"inl_pct": inl_percent(FRAME_PLANS["linearity"][1:], vout[1:])}
    if bench == "test_mode":
        count = len(TEST_CODES)
        optical, test = vout[:count], vout[count:]
        errors = code_errors_pct(TEST_CODES, optical, test)
        result = {f"code{code}_error_pct": error for code, error in errors.items()}
        zero = TEST_CODES.index(0)
        full = TEST_CODES.index(max(TEST_CODES))
        result["optical_gain_mv_per_na"] = ((optical[full] - optical[zero]) * 1e3
                                            / (TEST_CODES[full] * INJECTOR_UNIT_NA))
        result["gain_error_pct"] = worst_abs(list(errors.values()))
        return result
    if bench == "offset":
        # the second frame follows one at its own ambient
        return {"offset_mv": vout[1] * 1e3}
    if bench == "ripple":
        # frames 2 and 4 share the ripple's phase, frame 3 is in antiphase
        return {"ripple_half_mv": (vout[1] + vout[3] - 2 * vout[2]) / 4 * 1e3}
    if bench == "startup":
        return {"first_frame_error_mv": abs(vout[0] - vout[2]) * 1e3}
    raise MeasurementError(f"no frame plan for bench {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(FRAME_PLANS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding frames.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=environment_float("SIGNOFF_VDD"),
                        help="analog supply, for the frame's power (default: $SIGNOFF_VDD)")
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
        still_mv = worst_abs(held - vout) * 1e3
        # the frame bench's row judges its own figure; the other benches have none
        if args.bench != "frame" and still_mv > STILL_LIMIT_MV:
            raise MeasurementError(
                f"the output moved {still_mv:.3g} mV in the cycle after valid fell "
                f"(at most {STILL_LIMIT_MV} mV), so the held value is not the frame's")
        for index, value in enumerate(vout, start=1):
            print(f"frame{index}_vout_mv = {value * 1e3:.4f}")
        print(f"still_mv = {still_mv:.6g}")
        if args.bench == "frame":
            if args.vdd is None or args.vdd <= 0:
                raise MeasurementError("no analog supply: give --vdd or set SIGNOFF_VDD")
            supply_time, supply_currents = read_wrdata(Path(args.dir) / "supply.txt", 2)
            if not (supply_time[0] <= time[0] and supply_time[-1] >= time[-1]):
                raise MeasurementError("supply.txt does not cover the run of frames.txt")
            currents = [np.interp(time, supply_time, current) for current in supply_currents]
            power = frame_power_mw(time, currents, (args.vdd, args.vddl), valid, clock,
                                   len(plan), 0.5 * args.vddl)
            print(f"power_mw = {power:.6g}")
        for name, value in figures(args.bench, vout).items():
            print(f"{name} = {value:.6g}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
