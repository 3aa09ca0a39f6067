import numpy as np

from .waveform import MeasurementError, falling_edges, rising_edges, window_mean

OUTPUT_WINDOW = 50e-9


def frame_ends(time, valid, clock, frames, threshold):
    """Falling edges of valid, exactly `frames` of them, and the rising clock edges."""
    ends = falling_edges(time, valid, threshold)
    if len(ends) != frames:
        raise MeasurementError(f"{len(ends)} frames ended in the run, expected {frames}")
    return ends, np.array(rising_edges(time, clock, threshold))


def frame_outputs(time, vdiff, valid, clock, frames, threshold, window=OUTPUT_WINDOW):
    """Differential output of each frame, averaged over the last `window` of transfer.

    Transfer ends on the clock edge that valid falls after, so each window
    ends on the last rising clock edge before a falling edge of valid.
    Exactly `frames` frames must end inside the run.
    """
    ends, clock_edges = frame_ends(time, valid, clock, frames, threshold)
    outputs = []
    for end in ends:
        before = clock_edges[clock_edges <= end]
        if before.size == 0 or end - before[-1] > OUTPUT_WINDOW:
            raise MeasurementError(f"no clock edge just before valid fell at {end:.6g} s")
        outputs.append(window_mean(time, vdiff, before[-1] - window, before[-1]))
    return np.array(outputs)


def transfer_end_outputs(time, vdiff, valid, clock, frames, threshold, window=OUTPUT_WINDOW):
    """Differential output over the last `window` of the cycle after valid falls.

    The output must stay still for that cycle, so these values match the ones
    of frame_outputs when it does.
    """
    ends, clock_edges = frame_ends(time, valid, clock, frames, threshold)
    outputs = []
    for end in ends:
        after = clock_edges[clock_edges > end]
        if after.size == 0:
            raise MeasurementError(f"the run stops before the cycle after valid fell at {end:.6g} s")
        outputs.append(window_mean(time, vdiff, after[0] - window, after[0]))
    return np.array(outputs)


def frame_power_mw(time, supply_currents, supply_volts, valid, clock, frames, threshold,
                   frame=0, cycles=192):
    """Mean supply power over one whole frame, in mW.

    The frame runs from the clock edge `cycles` edges before its end to its
    end, the clock edge after valid falls. Supply currents are those of the
    bench's voltage sources, negative while they deliver power.
    """
    ends, clock_edges = frame_ends(time, valid, clock, frames, threshold)
    after = np.nonzero(clock_edges > ends[frame])[0]
    if after.size == 0 or after[0] < cycles:
        raise MeasurementError(f"frame {frame + 1} is not whole inside the run")
    stop, start = clock_edges[after[0]], clock_edges[after[0] - cycles]
    power = 0.0
    for current, volts in zip(supply_currents, supply_volts):
        power -= volts * window_mean(time, current, start, stop)
    return power * 1e3


def gain_mv_per_na(signal_na, vout_v):
    """Least-squares slope of output against beacon current, in mV/nA."""
    signal_na = np.asarray(signal_na, dtype=float)
    vout_v = np.asarray(vout_v, dtype=float)
    if signal_na.size < 2 or signal_na.size != vout_v.size:
        raise MeasurementError("gain needs two or more frames, one per signal")
    if np.ptp(signal_na) == 0:
        raise MeasurementError("gain needs two different signals")
    slope = np.polyfit(signal_na, vout_v, 1)[0]
    return float(slope * 1e3)


def inl_percent(signal_na, vout_v, full_scale_v=1.0):
    """Largest distance from the best-fit line, as a share of full scale."""
    signal_na = np.asarray(signal_na, dtype=float)
    vout_v = np.asarray(vout_v, dtype=float)
    if signal_na.size < 3 or signal_na.size != vout_v.size:
        raise MeasurementError("linearity needs three or more frames, one per signal")
    fit = np.polyval(np.polyfit(signal_na, vout_v, 1), signal_na)
    return float(np.max(np.abs(vout_v - fit)) / full_scale_v * 100)


def worst_abs(values):
    """The value of largest magnitude, returned as a magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to pick a worst from")
    return float(np.max(np.abs(values)))


def gain_error_pct(test_step_v, optical_step_v):
    """Test-path output step against the optical one, in percent, negative where low."""
    if optical_step_v == 0:
        raise MeasurementError("the optical step is zero")
    return (test_step_v / optical_step_v - 1) * 100


def code_errors_pct(codes, optical_v, test_v):
    """Signed test-mode error at each code other than 0, each step taken from the frame at
    code 0 and judged against the optical step of the same current."""
    codes = [int(code) for code in codes]
    optical_v = np.asarray(optical_v, dtype=float)
    test_v = np.asarray(test_v, dtype=float)
    if not (len(codes) == optical_v.size == test_v.size):
        raise MeasurementError("test mode needs one optical and one test frame at each code")
    if codes.count(0) != 1 or len(set(codes)) != len(codes) or len(codes) < 2:
        raise MeasurementError("test mode needs distinct codes, exactly one of them 0")
    zero = codes.index(0)
    return {code: gain_error_pct(test_v[index] - test_v[zero],
                                 optical_v[index] - optical_v[zero])
            for index, code in enumerate(codes) if code != 0}
