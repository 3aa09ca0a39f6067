"""The channel's model against the gain and linearity frames of a finished sign-off, at
every corner, as the worst gap in mV."""

import argparse
import sys
from pathlib import Path

from .model import COMPARED_BENCHES, CONFIGURATION, ROOT, deck_gaps
from .sweeps import SweepError, load_configuration
from .waveform import MeasurementError


def model_folder(roots, corner):
    found = [Path(root) / "spec" / "model" / corner for root in roots
             if (Path(root) / "spec" / "model" / corner).is_dir()]
    if len(found) != 1:
        where = ", ".join(str(root) for root in roots)
        raise MeasurementError(f"{len(found)} model run folders at {corner} under {where} "
                               f"(spec/model/{corner}), expected one")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff/bollard_null",
                        help="the sign-off's output folder, holding spec/")
    parser.add_argument("--model-runs", nargs="+",
                        help="output folders of the model bench where it ran apart from the sign-off")
    args = parser.parse_args(argv)
    try:
        corners = [corner["name"] for corner in load_configuration(ROOT / CONFIGURATION, ROOT)["corner"]]
        if not corners:
            raise MeasurementError(f"{CONFIGURATION}: no corners")
        rows = []
        for corner in corners:
            folder = model_folder(args.model_runs or [args.runs], corner)
            gaps = deck_gaps(folder, Path(args.runs) / "spec", corner)
            rows.append([corner] + [f"{gaps[bench]:.4f}" if bench in gaps else "not run"
                                    for bench in COMPARED_BENCHES])
    except (MeasurementError, SweepError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # a bench that no row judges at a corner is not run there
    print(" ".join(["corner    "] + [f"{bench + '_gap_mv':>17}" for bench in COMPARED_BENCHES]))
    for corner, *gaps in rows:
        print(" ".join([f"{corner:<10}"] + [f"{gap:>17}" for gap in gaps]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
