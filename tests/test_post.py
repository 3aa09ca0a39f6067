import shutil
from pathlib import Path

import numpy as np
import pytest

from bollard_null import post
from bollard_null.waveform import MeasurementError, read_wrdata
from synthetic import make_frames, write_wrdata

CASES = Path(__file__).parent / "cases"


def run_post(bench, folder, capsys, vddl="1.2"):
    code = post.main([bench, "--dir", str(folder), "--vddl", vddl])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_gain_bench_from_synthetic_frames(tmp_path, capsys):
    write_wrdata(tmp_path / "frames.txt", *make_frames(post.FRAME_PLANS["gain"]))
    code, figures, _ = run_post("gain", tmp_path, capsys)
    assert code == 0
    assert figures["gain_mv_per_na"] == pytest.approx(2.0, rel=1e-6)


def test_linearity_bench_ignores_the_first_frame(tmp_path, capsys):
    time, vdiff, valid, clock = make_frames(post.FRAME_PLANS["linearity"])
    # a start-up error in the first frame only
    first_end = time[valid > 0.6][0]
    vdiff[time < first_end + 100e-9] += 0.02
    write_wrdata(tmp_path / "frames.txt", time, vdiff, valid, clock)
    code, figures, _ = run_post("linearity", tmp_path, capsys)
    assert code == 0
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-6)


def injector_frames(errors_pct):
    """Optical frames at each code's current, then test frames with the given errors."""
    currents = [code * post.INJECTOR_UNIT_NA for code in post.TEST_CODES]
    test = [current * (1 + errors_pct.get(code, 0.0) / 100)
            for code, current in zip(post.TEST_CODES, currents)]
    return make_frames(currents + test)


def test_test_mode_error_is_the_worst_code(tmp_path, capsys):
    # code 1 three percent low and code 8 one percent high, then the other way round
    write_wrdata(tmp_path / "frames.txt", *injector_frames({1: -3.0, 8: 1.0}))
    code, figures, _ = run_post("test_mode", tmp_path, capsys)
    assert code == 0
    assert figures["gain_error_pct"] == pytest.approx(3.0, rel=1e-4)
    assert figures["code1_error_pct"] == pytest.approx(-3.0, rel=1e-4)
    assert figures["code8_error_pct"] == pytest.approx(1.0, rel=1e-4)
    assert figures["optical_gain_mv_per_na"] == pytest.approx(2.0, rel=1e-6)
    write_wrdata(tmp_path / "frames.txt", *injector_frames({1: -1.0, 8: 3.0}))
    code, figures, _ = run_post("test_mode", tmp_path, capsys)
    assert code == 0
    assert figures["gain_error_pct"] == pytest.approx(3.0, rel=1e-4)
    assert figures["code1_error_pct"] == pytest.approx(-1.0, rel=1e-4)


def test_test_mode_needs_every_frame(tmp_path, capsys):
    time, vdiff, valid, clock = injector_frames({})
    keep = time < time[-1] - 6e-6
    write_wrdata(tmp_path / "frames.txt", time[keep], vdiff[keep], valid[keep], clock[keep])
    code, figures, error = run_post("test_mode", tmp_path, capsys)
    assert code == 1 and not figures and "11 frames ended" in error


def test_ambient_shift_in_both_directions(tmp_path, capsys):
    write_wrdata(tmp_path / "frames.txt", *make_frames([250, 247]))
    assert run_post("ambient", tmp_path, capsys)[1]["shift_mv"] == pytest.approx(6.0, rel=1e-6)
    write_wrdata(tmp_path / "frames.txt", *make_frames([247, 250]))
    assert run_post("ambient", tmp_path, capsys)[1]["shift_mv"] == pytest.approx(6.0, rel=1e-6)


def test_missing_waveform_fails(tmp_path, capsys):
    code, figures, error = run_post("frame", tmp_path, capsys)
    assert code == 1 and not figures and "no such waveform" in error


def test_garbled_waveform_fails(tmp_path, capsys):
    shutil.copy(CASES / "garbled_frames.txt", tmp_path / "frames.txt")
    code, figures, error = run_post("frame", tmp_path, capsys)
    assert code == 1 and not figures and "not a number" in error


def test_truncated_waveform_fails(tmp_path, capsys):
    shutil.copy(CASES / "truncated_frames.txt", tmp_path / "frames.txt")
    code, figures, error = run_post("frame", tmp_path, capsys)
    assert code == 1 and not figures and "fields" in error


def test_run_cut_short_fails(tmp_path, capsys):
    time, vdiff, valid, clock = make_frames([250, 250, 250])
    keep = time < time[-1] - 6e-6
    write_wrdata(tmp_path / "frames.txt", time[keep], vdiff[keep], valid[keep], clock[keep])
    code, figures, error = run_post("startup", tmp_path, capsys)
    assert code == 1 and "2 frames ended" in error


def test_missing_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDL", raising=False)
    write_wrdata(tmp_path / "frames.txt", *make_frames([250]))
    assert post.main(["frame", "--dir", str(tmp_path)]) == 1


def test_nan_in_waveform_fails(tmp_path):
    (tmp_path / "w.txt").write_text("0 0 0 0 0 0\n1e-9 nan 1e-9 0 1e-9 0\n")
    with pytest.raises(MeasurementError, match="not finite"):
        read_wrdata(tmp_path / "w.txt", 3)


def test_frame_bench_prints_its_power(tmp_path, capsys):
    time, vdiff, valid, clock = make_frames([250])
    write_wrdata(tmp_path / "frames.txt", time, vdiff, valid, clock)
    write_wrdata(tmp_path / "supply.txt", time, -120e-6 + 0 * time, -1e-6 + 0 * time)
    code = post.main(["frame", "--dir", str(tmp_path), "--vddl", "1.2", "--vdd", "3.3"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(figures["power_mw"]) == pytest.approx(0.3972, rel=1e-6)
    assert float(figures["vout_mv"]) == pytest.approx(500.0, rel=1e-6)


def test_frame_bench_without_supply_currents_fails(tmp_path, capsys):
    write_wrdata(tmp_path / "frames.txt", *make_frames([250]))
    code = post.main(["frame", "--dir", str(tmp_path), "--vddl", "1.2", "--vdd", "3.3"])
    captured = capsys.readouterr()
    assert code == 1 and "supply.txt" in captured.err and "power_mw" not in captured.out


def moving_after_valid(signals_na, shift_v):
    time, vdiff, valid, clock = make_frames(signals_na)
    fall = time[1:][(valid[:-1] > 0.6) & (valid[1:] <= 0.6)][0]
    grid = np.arange(0, time[-1], 0.1e-9)
    vdiff, valid, clock = (np.interp(grid, time, wave) for wave in (vdiff, valid, clock))
    vdiff[(grid > fall) & (grid < fall + 70e-9)] -= shift_v
    return grid, vdiff, valid, clock


def test_frame_bench_prints_how_far_the_output_moves(tmp_path, capsys):
    time, vdiff, valid, clock = moving_after_valid([250], 0.002)
    write_wrdata(tmp_path / "frames.txt", time, vdiff, valid, clock)
    write_wrdata(tmp_path / "supply.txt", time, -120e-6 + 0 * time, -1e-6 + 0 * time)
    code = post.main(["frame", "--dir", str(tmp_path), "--vddl", "1.2", "--vdd", "3.3"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(figures["still_mv"]) == pytest.approx(2.0, rel=1e-3)


def test_output_moving_after_valid_fails_other_benches(tmp_path, capsys):
    write_wrdata(tmp_path / "frames.txt", *moving_after_valid(post.FRAME_PLANS["ambient"], 0.002))
    code, figures, error = run_post("ambient", tmp_path, capsys)
    assert code == 1 and "moved" in error and "shift_mv" not in figures


def test_offset_bench_reads_its_second_frame(tmp_path, capsys):
    # 1.5 nA gives +3 mV and -2.5 nA gives -5 mV; the other frame carries 20 nA
    # (40 mV) and must not be read
    write_wrdata(tmp_path / "frames.txt", *make_frames([20, 1.5]))
    code, figures, _ = run_post("offset", tmp_path, capsys)
    assert code == 0 and figures["offset_mv"] == pytest.approx(3.0, rel=1e-6)

    write_wrdata(tmp_path / "frames.txt", *make_frames([1.5, -2.5]))
    code, figures, _ = run_post("offset", tmp_path, capsys)
    assert code == 0 and figures["offset_mv"] == pytest.approx(-5.0, rel=1e-6)


def test_offset_run_cut_short_fails(tmp_path, capsys):
    write_wrdata(tmp_path / "frames.txt", *make_frames([0]))
    code, figures, error = run_post("offset", tmp_path, capsys)
    assert code == 1 and "offset_mv" not in figures and "1 frames ended" in error
