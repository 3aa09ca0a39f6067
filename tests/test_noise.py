import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bollard_null import noise
from bollard_null.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(1, 9, 161)


def write_spectra(path, columns):
    names = ["frequency"] + list(columns)
    with open(path, "w") as out:
        out.write(" " + " ".join(names) + "\n")
        for index, frequency in enumerate(FREQUENCY):
            values = [frequency] + [columns[name][index] for name in columns]
            out.write(" " + " ".join(f"{value:.10e}" for value in values) + "\n")


def stage_columns(density, second_density):
    devices = {
        "onoise_n.xnoise.xint.xcgsink.nsg13_hv_nmos": density,
        "onoise_n.xnoise.xcomp.xmem.nsg13_hv_nmos": second_density,
    }
    total = np.sqrt(density ** 2 + second_density ** 2)
    columns = {"frequency": FREQUENCY, "inoise_spectrum": total}
    for name, value in devices.items():
        columns[name] = value
        columns[name + "_idid"] = value
    columns["onoise_spectrum"] = total
    return columns


def write_run(folder, stage_density, second_density, amplifier_density):
    write_spectra(folder / "noise_stage.txt", stage_columns(stage_density, second_density))
    write_spectra(folder / "noise_amplifier.txt", {
        "inoise_spectrum": amplifier_density,
        "onoise_r.xcore.xcfp1.r1": amplifier_density,
        "onoise_n.xcore.xota.xrcn.nr1": 0 * FREQUENCY,
        "onoise_n.xcore.xota.xrcn.nr1_body 1/f noise": 0 * FREQUENCY,
        "onoise_spectrum": amplifier_density,
    })
    (folder / "noise_values.txt").write_text(
        "integration_cap 4e-12\nfeedback_cap 2e-12\nambient_current 5e-6\n"
        "window_periods 8\nbeacon_period 1e-6\n")


def run_main(folder, capsys):
    code = noise.main(["--dir", str(folder), "--temp", "27"])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, captured.err


def test_white_noise_through_the_window_gives_s_t_over_two():
    # one-sided 2qI through the +1/-1 window is q I T_int
    density = np.full(FREQUENCY.shape, 2 * noise.ELEMENTARY_CHARGE * 5e-6)
    variance = noise.window_variance(FREQUENCY, density, noise.beacon_window(8, 1e-6))
    assert variance / (noise.ELEMENTARY_CHARGE * 5e-6 * 8e-6) == pytest.approx(1, rel=2e-3)
    assert math.sqrt(variance) * 1e15 == pytest.approx(2.53, rel=3e-3)


def test_tone_at_the_beacon_rate():
    # a narrow band at 1 MHz sees |W|^2 = (2 T_int / pi)^2, the square wave's fundamental
    frequency = np.linspace(0.999e6, 1.001e6, 201)
    power = noise.window_power(frequency, noise.beacon_window(8, 1e-6))
    assert power[100] / (2 * 8e-6 / math.pi) ** 2 == pytest.approx(1, rel=1e-6)


def test_phase_order_does_not_change_the_variance():
    density = 1e-24 * (1 + 1e6 / FREQUENCY) * (1 + (FREQUENCY / 3e7) ** 2) ** -1
    a_first = noise.window_variance(FREQUENCY, density, noise.beacon_window(8, 1e-6, True))
    b_first = noise.window_variance(FREQUENCY, density, noise.beacon_window(8, 1e-6, False))
    assert a_first > 0 and b_first / a_first == pytest.approx(1, rel=1e-12)

    # an uneven window keeps a dc term, so 1/f noise makes it much larger
    uneven = [(0.0, 0.6e-6, 1.0), (0.6e-6, 1e-6, -1.0)]
    swapped = [(start, stop, -weight) for start, stop, weight in uneven]
    even = noise.window_variance(FREQUENCY, density, noise.beacon_window(1, 1e-6))
    assert noise.window_variance(FREQUENCY, density, uneven) / even > 10
    assert noise.window_variance(FREQUENCY, density, swapped) / noise.window_variance(
        FREQUENCY, density, uneven) == pytest.approx(1, rel=1e-12)


def test_dynamic_range_from_white_stage_noise(tmp_path, capsys):
    # stage noise equal to the shot noise, split over two devices
    shot = math.sqrt(2 * noise.ELEMENTARY_CHARGE * 5e-6)
    write_run(tmp_path, np.full(FREQUENCY.shape, 0.6 * shot), np.full(FREQUENCY.shape, 0.8 * shot),
              np.full(FREQUENCY.shape, 1e-9))
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    shot_uv = math.sqrt(noise.ELEMENTARY_CHARGE * 5e-6 * 8e-6) / 2e-12 * 1e6
    assert figures["shot_uv"] == pytest.approx(shot_uv, rel=1e-5)
    assert figures["input_stage_uv"] == pytest.approx(shot_uv, rel=3e-3)
    kt = noise.BOLTZMANN * 300.15
    assert figures["ktc_uv"] == pytest.approx(math.sqrt(2 * kt * 4e-12 / 4e-24 + kt / 1e-12) * 1e6, rel=1e-5)
    assert figures["amplifier_uv"] == pytest.approx(1e-9 * math.sqrt(1e9 - 10) * 1e6, rel=1e-3)
    total = math.sqrt(sum(figures[name] ** 2 for name in ("input_stage_uv", "shot_uv", "ktc_uv", "amplifier_uv")))
    assert figures["total_uv"] == pytest.approx(total, rel=1e-5)
    assert figures["dynamic_range_db"] == pytest.approx(20 * math.log10(1e6 / total), abs=1e-4)
    assert figures["input_noise_pa_per_rthz"] == pytest.approx(shot * 1e12, rel=1e-5)


def test_missing_spectrum_fails(tmp_path, capsys):
    write_run(tmp_path, *(np.full(FREQUENCY.shape, 1e-12),) * 3)
    (tmp_path / "noise_stage.txt").unlink()
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1 and not figures and "no such spectrum file" in error


def test_garbled_spectrum_fails(tmp_path, capsys):
    write_run(tmp_path, *(np.full(FREQUENCY.shape, 1e-12),) * 3)
    shutil.copy(CASES / "noise_garbled_stage.txt", tmp_path / "noise_stage.txt")
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1 and not figures and "not a number" in error


def test_negative_noise_fails(tmp_path, capsys):
    # ngspice writes nan for a device whose noise power came out negative
    write_run(tmp_path, *(np.full(FREQUENCY.shape, 1e-12),) * 3)
    text = (tmp_path / "noise_amplifier.txt").read_text().splitlines()
    fields = text[5].split()
    fields[3] = "nan"
    text[5] = " ".join(fields)
    (tmp_path / "noise_amplifier.txt").write_text("\n".join(text) + "\n")
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1 and not figures and "not finite" in error


def test_devices_must_add_up_to_the_total(tmp_path, capsys):
    write_run(tmp_path, *(np.full(FREQUENCY.shape, 1e-12),) * 3)
    columns = stage_columns(np.full(FREQUENCY.shape, 1e-12), np.full(FREQUENCY.shape, 1e-12))
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 0.5
    write_spectra(tmp_path / "noise_stage.txt", columns)
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1 and not figures and "does not add up" in error


def test_missing_values_fail(tmp_path, capsys):
    write_run(tmp_path, *(np.full(FREQUENCY.shape, 1e-12),) * 3)
    (tmp_path / "noise_values.txt").write_text("integration_cap 4e-12\n")
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1 and not figures and "missing feedback_cap" in error


def test_vector_names_with_spaces():
    header = " frequency onoise_n.x.nr1 onoise_n.x.nr1_body 1/f noise onoise_spectrum"
    assert noise.vector_names(header) == [
        "frequency", "onoise_n.x.nr1", "onoise_n.x.nr1_body 1/f noise", "onoise_spectrum"]


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main(["--temp", "27"]) == 1
    assert "no run folder" in capsys.readouterr().err
