import pytest

from bollard_null import offset
from synthetic import make_frames, write_wrdata


def run_offset(folder, capsys):
    code = offset.main(["--dir", str(folder), "--vddl", "1.2"])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_second_frame_is_read(tmp_path, capsys):
    # 1.5 nA gives +3 mV and -2.5 nA gives -5 mV; the other frame carries 20 nA
    # (40 mV) and must not be read
    write_wrdata(tmp_path / "frames.txt", *make_frames([20, 1.5]))
    code, figures, _ = run_offset(tmp_path, capsys)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(3.0, rel=1e-6)

    write_wrdata(tmp_path / "frames.txt", *make_frames([1.5, -2.5]))
    code, figures, _ = run_offset(tmp_path, capsys)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(-5.0, rel=1e-6)


def test_missing_waveform_fails(tmp_path, capsys):
    code, figures, error = run_offset(tmp_path, capsys)
    assert code == 1 and not figures and "no such waveform" in error


def test_run_cut_short_fails(tmp_path, capsys):
    write_wrdata(tmp_path / "frames.txt", *make_frames([0]))
    code, figures, error = run_offset(tmp_path, capsys)
    assert code == 1 and not figures and "1 frames ended" in error
