"""Synthetic channel frames of known current, for the measurement tests."""

import numpy as np

CLOCK = 62.5e-9
FRAME_CYCLES = 192
CAPACITOR = 4e-12
AMPLIFIER_GAIN = 2.0
EDGE = 1e-12


def frame_controls(cycle):
    """pha, phb, xfr and valid for one cycle of the frame table."""
    integrate = 48 <= cycle <= 175
    slot = (cycle - 48) % 16
    return (integrate and slot < 8, integrate and slot >= 8, cycle >= 177, 188 <= cycle <= 190)


def steps_to_waveform(steps, times):
    """Sample a list of (time, value) steps at `times`, each step 1 ps long."""
    step_times = np.array([time for time, _ in steps])
    step_values = np.array([value for _, value in steps])
    index = np.searchsorted(step_times, times, side="right") - 1
    return step_values[np.clip(index, 0, None)]


def make_frames(signals_na, ambient_residual_na=0.0, beacon_in="a", vddl=1.2,
                start=200e-9, valid_delay=1.3e-9, output_delay=2.5e-9):
    """Time, differential output, valid and clock of consecutive frames.

    The beacon current is on while its phase switch is closed ("a" as built,
    "b" for the swapped order). The residual reaches both capacitors. The
    output is zero until transfer, then 2 (VA - VB), as the amplifier gives.
    valid and the output follow the clock edge after their own delays.
    """
    clock_steps, valid_steps, output_steps = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for frame, signal_na in enumerate(list(signals_na) + [None]):
        charge_a = charge_b = 0.0
        cycles = FRAME_CYCLES if signal_na is not None else 2
        for cycle in range(cycles):
            t0 = start + (frame * FRAME_CYCLES + cycle) * CLOCK
            clock_steps += [(t0, vddl), (t0 + CLOCK / 2, 0.0)]
            if signal_na is None:
                valid_steps.append((t0 + valid_delay, 0.0))
                output_steps.append((t0 + output_delay, 0.0))
                continue
            pha, phb, xfr, valid = frame_controls(cycle)
            beacon_on = pha if beacon_in == "a" else phb
            current = ambient_residual_na * 1e-9 + (signal_na * 1e-9 if beacon_on else 0.0)
            if pha:
                charge_a += current * CLOCK
            if phb:
                charge_b += current * CLOCK
            output = AMPLIFIER_GAIN * (charge_a - charge_b) / CAPACITOR if xfr else 0.0
            valid_steps.append((t0 + valid_delay, vddl if valid else 0.0))
            output_steps.append((t0 + output_delay, output))
    edges = np.array([time for time, _ in clock_steps + valid_steps + output_steps])
    times = np.unique(np.concatenate((edges, edges - EDGE)))
    times = times[times >= 0]
    return (times, steps_to_waveform(output_steps, times),
            steps_to_waveform(valid_steps, times), steps_to_waveform(clock_steps, times))


def write_wrdata(path, time, *columns):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {column[index]:.12e}" for column in columns) + "\n")
