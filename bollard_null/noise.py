"""Dynamic range at 5 uA ambient, an estimate from .noise with the ambient shot noise added analytically.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
clocked channel is taken apart: the input stage's current noise into the caps is weighted
by the correlation window, and the amplifier's output noise in transfer is integrated.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError, environment_float

ELEMENTARY_CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
FULL_SCALE_V = 1.0
LABEL = ("estimate from .noise with analytic ambient shot noise and kT/C "
         "(ngspice has no periodic noise analysis)")


VALUE_KEYS = ("integration_cap", "feedback_cap", "ambient_current", "window_periods", "beacon_period")


def read_spectra(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the frequency axis and a list of (name, density) pairs, densities in units per
    root hertz, one-sided, as ngspice gives them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such spectrum file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no spectrum in the file")
    names = vector_names(lines[0])
    if len(names) < 2 or names[0] != "frequency":
        raise MeasurementError(f"{path}: no vector names in the first line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:80]}")
    data = np.array(rows)
    frequency = data[:, 0]
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency axis is not positive and rising")
    spectra = []
    for column, name in enumerate(names[1:], start=1):
        if name == "frequency":
            continue
        density = data[:, column]
        # a negative thermal noise term shows up as nan once ngspice takes the root
        if not np.all(np.isfinite(density)):
            raise MeasurementError(f"{path}: {name} is not finite, check for negative noise")
        if np.any(density < 0):
            raise MeasurementError(f"{path}: {name} is negative")
        spectra.append((name, density))
    return frequency, spectra


def vector_names(header):
    """Split a wrdata header, where some noise sources of OSDI models have spaces in their names."""
    names = []
    for token in header.split():
        if names and not token.startswith(("frequency", "inoise_", "onoise_")):
            names[-1] += " " + token
        else:
            names.append(token)
    return names


def find_spectrum(spectra, name, path):
    for vector, density in spectra:
        if vector == name:
            return density
    raise MeasurementError(f"{path}: no vector {name}")


def device_spectra(spectra):
    """Per-device output noise, without the per-source split that ngspice also writes."""
    names = {name for name, _ in spectra}
    devices = []
    for name, density in spectra:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        parts = name.split("_")
        is_source = any("_".join(parts[:cut]) in names for cut in range(2, len(parts)))
        if not is_source:
            devices.append((name, density))
    return devices


def circuit_density(frequency, spectra, excluded, path, tolerance=0.01):
    """Output noise power density with the named bench devices taken out.

    The per-device powers must add up to the total that ngspice gives, which catches a
    negative contribution that the total hides.
    """
    total = find_spectrum(spectra, "onoise_spectrum", path) ** 2
    devices = device_spectra(spectra)
    if not devices:
        raise MeasurementError(f"{path}: no per-device noise, run .noise with a summary count")
    summed = sum(density ** 2 for _, density in devices)
    mismatch = np.abs(summed - total) > tolerance * total + 1e-300
    if np.any(mismatch):
        index = int(np.argmax(mismatch))
        raise MeasurementError(
            f"{path}: device noise does not add up to the total at {frequency[index]:.4g} Hz")
    removed = [(name, density) for name, density in devices
               if any(pattern in name for pattern in excluded)]
    if excluded and not removed:
        raise MeasurementError(f"{path}: none of {', '.join(excluded)} found")
    density = total - sum(density ** 2 for _, density in removed)
    return np.maximum(density, 0.0), removed


def beacon_window(periods, period, phase_a_first=True):
    """Segments (start, stop, weight) of the +1/-1 correlation window."""
    first = 1.0 if phase_a_first else -1.0
    segments = []
    for k in range(periods):
        start = k * period
        segments.append((start, start + period / 2, first))
        segments.append((start + period / 2, start + period, -first))
    return segments


def window_power(frequency, segments):
    """|W(f)|^2 of a piecewise-constant weighting, W(f) the Fourier transform of w(t)."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    transform = np.zeros(omega.shape, dtype=complex)
    for start, stop, weight in segments:
        transform += weight * (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop))
    return np.abs(transform / (1j * omega)) ** 2


def window_variance(frequency, density, segments, points_per_lobe=32):
    """Variance of integral w(t) i(t) dt for a one-sided power density on a log grid.

    The density is interpolated in log-log onto a linear grid fine enough for the window's
    lobes (1/span wide), and nothing is added outside the simulated band.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    span = max(stop for _, stop, _ in segments) - min(start for start, _, _ in segments)
    step = 1.0 / (points_per_lobe * span)
    grid = np.arange(frequency[0], frequency[-1], step)
    grid = np.append(grid, frequency[-1])
    floor = np.max(density) * 1e-30 + 1e-300
    interpolated = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density + floor)))
    return float(np.trapezoid(interpolated * window_power(grid, segments), grid))


def band_variance(frequency, density):
    """Integral of a one-sided power density on a log grid, trapezoidal in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    return float(np.trapezoid(np.asarray(density) * frequency, np.log(frequency)))


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected a name and a value")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {fields[1]}")
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}:{number}: {fields[0]} must be positive")
        values[fields[0]] = value
    missing = [key for key in VALUE_KEYS if key not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return values


def estimate(folder, temperature_c):
    """Output noise parts in V rms and the dynamic range in dB."""
    folder = Path(folder)
    values = read_values(folder / "noise_values.txt")
    cf = values["feedback_cap"]
    cs = values["integration_cap"]
    periods = int(round(values["window_periods"]))
    period = values["beacon_period"]
    integration_time = periods * period
    kt = BOLTZMANN * (temperature_c + 273.15)
    window = beacon_window(periods, period)

    # input stage, d-referred current into the caps
    stage_path = folder / "noise_stage.txt"
    frequency, spectra = read_spectra(stage_path)
    stage_density, _ = circuit_density(frequency, spectra, (), stage_path)
    stage_charge = window_variance(frequency, stage_density, window)

    # shot noise and reset kT/C of caps A and B and of cf
    shot_charge = ELEMENTARY_CHARGE * values["ambient_current"] * integration_time
    ktc_variance = 2 * kt * cs / cf ** 2 + 2 * kt / cf

    # amplifier in transfer
    amplifier_path = folder / "noise_amplifier.txt"
    amp_frequency, amp_spectra = read_spectra(amplifier_path)
    amp_density, _ = circuit_density(amp_frequency, amp_spectra, (), amplifier_path)
    amplifier_variance = band_variance(amp_frequency, amp_density)

    parts = {
        "input_stage": stage_charge / cf ** 2,
        "shot": shot_charge / cf ** 2,
        "ktc": ktc_variance,
        "amplifier": amplifier_variance,
    }
    total = sum(parts.values())
    at_beacon = int(np.argmin(np.abs(np.log(frequency * period))))
    input_density = find_spectrum(spectra, "inoise_spectrum", stage_path)[at_beacon]
    if not input_density > 0:
        raise MeasurementError(f"{stage_path}: no input-referred noise at {frequency[at_beacon]:.4g} Hz")
    gain = find_spectrum(spectra, "onoise_spectrum", stage_path)[at_beacon] / input_density
    figures = {f"{name}_uv": math.sqrt(variance) * 1e6 for name, variance in parts.items()}
    figures["total_uv"] = math.sqrt(total) * 1e6
    figures["input_noise_pa_per_rthz"] = math.sqrt(stage_density[at_beacon]) / gain * 1e12
    figures["dynamic_range_db"] = 20 * math.log10(FULL_SCALE_V / math.sqrt(total))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the noise bench (default: $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float,
                        default=environment_float("SIGNOFF_TEMP"),
                        help="temperature in C, for kT/C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    try:
        if args.dir is None:
            raise MeasurementError("no run folder: give --dir or set SIGNOFF_DIR")
        if args.temp is None:
            raise MeasurementError("no temperature: give --temp or set SIGNOFF_TEMP")
        figures = estimate(args.dir, args.temp)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(LABEL)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
