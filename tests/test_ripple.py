import math

import pytest

from bollard_null import post, ripple
from bollard_null.waveform import MeasurementError
from synthetic import make_frames, write_wrdata


def synthetic_outputs(frames, gain=2e6, offset=3e-3, output=1e-3, angle=30.0):
    """Outputs of a channel with a known gain, offset and ripple response."""
    outputs = []
    for window, mean, amplitude, frequency, phase, beacon in frames:
        value = offset + gain * beacon
        if amplitude:
            value += output * math.cos(math.radians(phase - angle)) * (1 + window)
        outputs.append(value)
    return outputs


def test_amplitude_from_two_phases_in_quadrature():
    by_phase = {0.0: 5 + 3, 90.0: 5 + 4, 180.0: 5 - 3, 270.0: 5 - 4}
    assert ripple.ripple_amplitude(by_phase) == pytest.approx(5.0)


def test_amplitude_needs_every_phase():
    with pytest.raises(MeasurementError):
        ripple.ripple_amplitude({0.0: 1, 90.0: 1, 180.0: 1})


def test_rejection_refers_the_output_to_the_input():
    # 500 nA of ripple that gives 1 mV at 2 mV/nA looks like 0.5 nA: 60 dB
    assert ripple.rejection_db(500e-9, 1e-3, 2e6) == pytest.approx(60.0)
    with pytest.raises(MeasurementError):
        ripple.rejection_db(500e-9, 0.0, 2e6)
    with pytest.raises(MeasurementError):
        ripple.rejection_db(500e-9, 1e-3, -2e6)


def test_offset_and_beacon_drop_out_of_the_figures():
    frames = ripple.plan()
    results = ripple.analyse(frames, synthetic_outputs(frames))
    figures = ripple.figures(results)
    assert figures["check_ripple_mv_square"] == pytest.approx(1.0)
    assert figures["check_ripple_mv_ramp"] == pytest.approx(2.0)
    # 500 nA at 2 mV/nA against 1 mV, and the ramp window's output twice as large
    assert figures["rejection_1khz_db_square"] == pytest.approx(60.0)
    assert figures["rejection_40khz_db_ramp"] == pytest.approx(60.0 - 20 * math.log10(2))
    for row in results:
        assert row["gain"] == pytest.approx(2e6)


def test_unequal_outputs_in_both_orders():
    frames = ripple.plan(frequencies=[1e3, 4e4])
    outputs = synthetic_outputs(frames)
    first = ripple.analyse(frames, outputs)
    second = ripple.analyse(frames[::-1], outputs[::-1])
    key = lambda row: (row["window"], row["mean"], row["frequency"])
    assert {key(r): r["rejection_db"] for r in first} == pytest.approx(
        {key(r): r["rejection_db"] for r in second})


def test_log_must_hold_every_frame_in_order():
    frames = ripple.plan(frequencies=[1e3])
    lines = [f"frame {index} window {frame[0]} frequency {frame[3]:.6e} phase {frame[4]:.3f} "
             f"vout {0.001 * index:.9e}" for index, frame in enumerate(frames)]
    assert ripple.parse_log("\n".join(lines), frames)[3] == pytest.approx(0.003)
    with pytest.raises(MeasurementError):
        ripple.parse_log("\n".join(lines[:-1]), frames)
    with pytest.raises(MeasurementError):
        ripple.parse_log("\n".join(lines[1:] + lines[:1]), frames)
    with pytest.raises(MeasurementError):
        ripple.parse_log("\n".join(lines[:-1] + ["frame 99 window 0 vout nan"]), frames)


def test_missing_window_fails():
    frames = [frame for frame in ripple.plan(frequencies=[1e3]) if frame[0] == 0 or frame[2]]
    with pytest.raises(MeasurementError):
        ripple.analyse(frames, synthetic_outputs(frames))


def test_transistor_half_difference(tmp_path, capsys):
    # frames of 0, 10, -4 and 6 nA: frames 2 and 4 against frame 3 give (10 + 6 + 8) / 4 nA
    write_wrdata(tmp_path / "frames.txt", *make_frames([0, 10, -4, 6]))
    code = post.main(["ripple", "--dir", str(tmp_path), "--vddl", "1.2"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(figures["ripple_half_mv"]) == pytest.approx(2.0 * (10 + 6 + 8) / 4, rel=1e-6)


def test_gain_between_the_gain_bench_ambients():
    figures = {"gain_mv_per_na iamb=0": 2.0, "gain_mv_per_na iamb=5e-06": 1.9, "still_mv iamb=0": 0}
    assert ripple.gain_at(figures, 2e-6) == pytest.approx(1.96)
    with pytest.raises(ripple.SweepError):
        ripple.gain_at({"gain_mv_per_na": 2.0}, 2e-6)


def test_run_folders_by_their_settings(tmp_path):
    for name in ("tt_iamb_0_window_1.0", "tt_iamb_5e-06_window_1.0"):
        (tmp_path / "gain_window1" / "spec" / "gain" / name).mkdir(parents=True)
    found = ripple.run_folders(tmp_path, "gain_window1", "gain")
    assert sorted(found) == ["iamb=0", "iamb=5e-06"]
    with pytest.raises(ripple.SweepError):
        ripple.run_folders(tmp_path, "frame_window1", "frame")
