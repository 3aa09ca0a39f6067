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


def test_offsets_keep_their_sign_and_frame(tmp_path, capsys):
    # 1.5 nA of signal gives +3 mV, and -2.5 nA gives -5 mV
    write_wrdata(tmp_path / "frames.txt", *make_frames([1.5, -2.5]))
    code, figures, _ = run_offset(tmp_path, capsys)
    assert code == 0
    assert figures["offset_0ua_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["offset_2ua_mv"] == pytest.approx(-5.0, rel=1e-6)

    write_wrdata(tmp_path / "frames.txt", *make_frames([-2.5, 1.5]))
    code, figures, _ = run_offset(tmp_path, capsys)
    assert figures["offset_0ua_mv"] == pytest.approx(-5.0, rel=1e-6)
    assert figures["offset_2ua_mv"] == pytest.approx(3.0, rel=1e-6)


def test_missing_waveform_fails(tmp_path, capsys):
    code, figures, error = run_offset(tmp_path, capsys)
    assert code == 1 and not figures and "no such waveform" in error


def test_one_frame_is_too_few(tmp_path, capsys):
    write_wrdata(tmp_path / "frames.txt", *make_frames([0]))
    code, figures, error = run_offset(tmp_path, capsys)
    assert code == 1 and not figures and "1 frames ended" in error
