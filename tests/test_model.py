import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bollard_null import model
from bollard_null.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

IDEAL = {
    "ib1": 5e-6, "icg": 4e-6, "lag": 0.0, "charge_curvature": 0.0,
    "charge_gain_0": 1.0, "charge_gain_1": 0.0, "charge_gain_2": 0.0,
    "residual_0": 0.0, "residual_1": 0.0, "residual_2": 0.0,
    "switch_charge": 0.0, "changeover_charge": 0.0,
    "capacitor_a": 4e-12, "capacitor_b": 4e-12, "switch_node": 0.0, "switch_node_conductance": 0.0,
    "reset_level_a": 0.8, "reset_level_b": 0.8, "vdump": 0.8, "avdd": 3.3,
    "feedback": 2e-12, "ota_gain": 1e12, "ota_swing": 1e3,
    "input_common_mode_0": 1.1, "input_common_mode_1": 0.0, "amplifier_offset": 0.0,
    "vocm": 1.5, "injector_unit": 31.25e-9, "injector_ambient": 2e-6,
}


def frame(dark=1, lit=2, beacon=500e-9):
    schedule, _ = model.frontend_schedule([{"ambient": 0.0, "beacons": [0.0] * dark + [beacon] * lit}])
    return schedule[0]


def test_ideal_integrator_collects_the_beacon_on_cap_a():
    reads = model.integrate_frame(frame(), 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 4e-12, 4e-12,
                                  0.8, 0.8, 0.8)
    read_a, read_b = reads[:3], reads[3:]
    # 500 nA for 500 ns on 4 pF is 62.5 mV a lit period, and nothing in the dark
    assert np.allclose(np.diff(np.concatenate(([0.8], read_a))), [0.0, 0.0625, 0.0625], atol=1e-12)
    assert np.allclose(read_b, 0.8, atol=1e-12)


def test_curvature_bends_the_charge_down():
    reads = model.integrate_frame(frame(dark=0, lit=1), 1.0, -2e4, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                                  4e-12, 4e-12, 0.8, 0.8, 0.8)
    # 500 nA loses 1 % at -2e4 per ampere
    assert reads[0] == pytest.approx(0.8 + 0.0625 * 0.99, abs=1e-12)


def test_changeover_charge_lands_on_cap_a_from_the_second_period():
    reads = model.integrate_frame(frame(dark=3, lit=0), 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 4e-15,
                                  4e-12, 4e-12, 0.8, 0.8, 0.8)
    assert reads[:3] == pytest.approx([0.8, 0.801, 0.802], abs=1e-12)
    assert reads[3:] == pytest.approx([0.8] * 3, abs=1e-12)


def test_lag_moves_charge_from_a_to_b():
    reads = model.integrate_frame(frame(dark=0, lit=1), 1.0, 0.0, 2e-9, 0.0, 0.0, 0.0, 0.0, 0.0,
                                  4e-12, 4e-12, 0.8, 0.8, 0.8)
    moved = 500e-9 * 2e-9 / 4e-12
    assert reads[0] == pytest.approx(0.8 + 0.0625 - moved, abs=1e-9)
    assert reads[1] == pytest.approx(0.8 + moved, abs=1e-9)


def test_leaky_node_decays_and_settles():
    # 1 pF through 1 nS is 1 ms: after 1 us the offset has lost 0.1 %
    assert model.leaky_level(1.0, 0.0, 1e-12, 1e-9, 0.5, 1e-6) == pytest.approx(
        0.5 + 0.5 * math.exp(-1e-3), rel=1e-12)
    # a current that the conductance carries away leaves the node where it is
    assert model.leaky_level(0.6, 1e-9 * 0.1 * 1e-6, 1e-12, 1e-9, 0.5, 1e-6) == pytest.approx(0.6, abs=1e-12)
    assert model.leaky_level(0.5, 1e-15, 4e-12, 0.0, 0.5, 1e-6) == pytest.approx(0.50025, rel=1e-12)


def synthetic_frontend(gain, lag, switch_node, residual, switch_charge, conductance=10e-9,
                       curvature=-2e4, changeover_charge=2e-15):
    """Waveforms that hold the model's own answers at every time the fit reads."""
    schedule, end = model.frontend_schedule()
    capacitor_a, capacitor_b = 4.1e-12, 4.09e-12
    points = {0.0: (0.78, 0.78)}
    step_a = model.CALIBRATION_CHARGE / capacitor_a
    step_b = model.CALIBRATION_CHARGE / capacitor_b
    points[model.CALIBRATION_A - 10e-9] = (0.78, 0.78)
    points[model.CALIBRATION_A + model.CALIBRATION_TIME + 25e-9] = (0.78 + step_a, 0.78)
    points[model.CALIBRATION_B - 10e-9] = (0.78, 0.78)
    points[model.CALIBRATION_B + model.CALIBRATION_TIME + 25e-9] = (0.78, 0.78 + step_b)
    for item in schedule:
        points[item["read_start"]] = (0.78, 0.781)
        reads = model.integrate_frame(item, gain, curvature, lag, switch_node, conductance, residual,
                                      switch_charge, changeover_charge,
                                      capacitor_a, capacitor_b, 0.78, 0.781, 0.79)
        count = len(item["read_a"])
        for index, when in enumerate(item["read_a"]):
            points[when] = (reads[index], None)
        for index, when in enumerate(item["read_b"]):
            points[when] = (None, reads[count + index])
    points[end] = (0.78, 0.78)
    time = np.array(sorted(points))
    capa = np.array([points[t][0] for t in time], dtype=object)
    capb = np.array([points[t][1] for t in time], dtype=object)
    # a cap that is not read at a time keeps its last value there
    for wave in (capa, capb):
        for index in range(1, wave.size):
            if wave[index] is None:
                wave[index] = wave[index - 1]
    flat = np.full(time.size, 0.79)
    return time, [capa.astype(float), capb.astype(float), flat, flat, flat + 1.5], schedule


def test_frontend_fit_recovers_known_parameters():
    time, columns, schedule = synthetic_frontend(1.012, 1.5e-9, 8e-15, 5e-9, 0.6e-15)
    fit = model.fit_frontend(time, columns, schedule)
    assert fit["capacitor_a"] == pytest.approx(4.1e-12, rel=1e-6)
    assert fit["capacitor_b"] == pytest.approx(4.09e-12, rel=1e-6)
    assert fit["lag"] == pytest.approx(1.5e-9, rel=1e-3)
    assert fit["switch_node"] == pytest.approx(8e-15, rel=1e-3)
    assert fit["switch_node_conductance"] == pytest.approx(10e-9, rel=1e-3)
    assert fit["charge_curvature"] == pytest.approx(-2e4, rel=1e-3)
    assert fit["changeover_charge"] == pytest.approx(2e-15, rel=1e-3)
    assert fit["switch_charge"] == pytest.approx(0.6e-15, rel=1e-3)
    for item in fit["frames"]:
        assert item["gain"] == pytest.approx(1.012, rel=1e-5)
        assert item["residual"] == pytest.approx(5e-9, rel=1e-3)


def test_frontend_fit_keeps_the_sign_of_the_residual():
    time, columns, schedule = synthetic_frontend(1.0, 1e-9, 5e-15, -20e-9, -0.3e-15)
    fit = model.fit_frontend(time, columns, schedule)
    assert fit["frames"][0]["residual"] == pytest.approx(-20e-9, rel=1e-3)
    assert fit["switch_charge"] == pytest.approx(-0.3e-15, rel=1e-3)


def test_frontend_fit_fails_on_a_short_run():
    time, columns, schedule = synthetic_frontend(1.0, 1e-9, 5e-15, 5e-9, 0.0)
    keep = time < schedule[-1]["read_a"][0]
    with pytest.raises(MeasurementError, match="ends before"):
        model.fit_frontend(time[keep], [column[keep] for column in columns], schedule)


def test_frontend_fit_fails_where_the_model_cannot_follow():
    time, columns, schedule = synthetic_frontend(1.0, 1e-9, 5e-15, 5e-9, 0.0)
    columns[0] = columns[0] + np.where(np.isin(time, schedule[1]["read_a"][2:3]), 5e-3, 0.0)
    with pytest.raises(MeasurementError, match="rms after the fit"):
        model.fit_frontend(time, columns, schedule)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("where", [0, -1])
def test_grid_inl_finds_a_bent_point_anywhere(sign, where):
    signal = np.repeat(np.arange(6) * 100e-9, 6)
    vout = signal * 2e6
    vout[where] += sign * 0.01
    # one point of 36 off the line by 10 mV: the fit moves by about 1/36 of it
    assert model.grid_inl_percent(signal, vout) == pytest.approx(1.0, rel=0.1)
    assert model.grid_inl_percent(signal, signal * 2e6 + 0.3) == pytest.approx(0.0, abs=1e-9)


def test_grid_inl_counts_a_gain_that_moves_with_ambient():
    signal = np.tile(np.arange(6) * 100e-9, 6)
    gain = np.repeat(2e6 * (1 + np.linspace(-0.01, 0.01, 6)), 6)
    inl = model.grid_inl_percent(signal, signal * gain)
    assert inl == pytest.approx(1.0, rel=0.02)


def test_agreement_in_both_orders():
    assert model.agreement_mv(0.503, 0.497) == pytest.approx(6.0)
    assert model.agreement_mv(0.497, 0.503) == pytest.approx(6.0)
    with pytest.raises(MeasurementError):
        model.agreement_mv(float("nan"), 0.5)


def test_injector_unit_and_leg():
    values = {f"injector_code{code}": 1e-12 + code * 31e-9 for code in model.INJECTOR_CODES}
    values["injector_ambient_leg"] = 1e-12 + 1.99e-6
    fit = model.fit_injector(values)
    assert fit["injector_unit"] == pytest.approx(31e-9, rel=1e-9)
    assert fit["injector_ambient"] == pytest.approx(1.99e-6, rel=1e-9)


def test_missing_echo_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("injector_code0 = 1e-12\ninjector_code1 = garbage\n")
    with pytest.raises(MeasurementError, match="injector_code1"):
        model.read_echoes(log, ["injector_code0", "injector_code1"])


def test_model_log_must_hold_every_frame_in_order():
    good = "frame 0 ambient 2e-6 beacon 2.5e-7 vout 0.5\nframe 1 ambient 0 beacon 0 vout -0.001\n"
    assert list(model.parse_model_log(good, 2)) == [0.5, -0.001]
    with pytest.raises(MeasurementError, match="1 frames"):
        model.parse_model_log(good.splitlines()[0], 2)
    with pytest.raises(MeasurementError, match="unreadable"):
        model.parse_model_log("frame 0 ambient 2e-6 vout 0.5\n", 1)
    with pytest.raises(MeasurementError, match="out of order"):
        model.parse_model_log(good.replace("frame 1", "frame 3"), 2)


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model.build_model(folder), folder


def run_binary(binary, folder, parameters, plan):
    path = folder / "params.txt"
    if isinstance(parameters, str):
        path.write_text(parameters)
    else:
        model.write_parameters(path, parameters)
    plan_path = folder / "plan.txt"
    plan_path.write_text("".join(f"{a} {b}\n" for a, b in plan))
    return subprocess.run([str(binary), f"+model_params={path}", f"+model_plan={plan_path}"],
                          capture_output=True, text=True)


def test_ideal_model_gives_two_millivolts_a_nanoampere(model_binary):
    binary, folder = model_binary
    result = run_binary(binary, folder, IDEAL, [(2e-6, 250e-9), (5e-6, 0.0), (0.0, 500e-9)])
    assert result.returncode == 0, result.stdout + result.stderr
    outputs = model.parse_model_log(result.stdout, 3)
    assert outputs == pytest.approx([0.5, 0.0, 1.0], abs=1e-9)


def test_model_stops_on_a_missing_parameter(model_binary):
    binary, folder = model_binary
    parameters = dict(IDEAL)
    del parameters["feedback"]
    result = run_binary(binary, folder, parameters, [(0.0, 0.0)])
    assert result.returncode != 0
    assert "feedback is missing" in result.stdout + result.stderr


def test_model_stops_on_a_garbled_line(model_binary):
    binary, folder = model_binary
    text = "".join(f"{name} {value}\n" for name, value in IDEAL.items()).replace(
        "feedback 2e-12", "feedback 2p")
    result = run_binary(binary, folder, text, [(0.0, 0.0)])
    assert result.returncode != 0
    assert "expected a name and a number" in result.stdout + result.stderr


def model_ota(gain, swing):
    """Input difference of the OTA that model/sc_amplifier.sv describes, at an output."""
    return lambda vout: vout * (1 + (vout / swing) ** 2) / gain


def tanh_ota(gain, limit):
    """Input difference of an OTA whose output compresses as a tanh towards `limit`."""
    return lambda vout: limit / gain * math.atanh(vout / limit)


def synthetic_transfer(feedback, ota, bench=4.05e-12, units=4.02e-12):
    """Amplifier waveforms of an OTA with the input difference `ota(vout)`, settled by charge
    conservation, at every time the fit reads."""
    frames, end = model.amplifier_schedule()
    beta = feedback / (feedback + bench)
    points = {0.0: [0.8, 0.8, 0.8, 1.5, 1.5, 1.1, 1.1]}
    for frame in frames:
        va, vb = 0.8 + frame["step_a"] * 4e-12 / bench, 0.8 + frame["step_b"] * 4e-12 / bench
        icm = 0.5 + 0.6 * (va + vb) / 2
        drive = bench * (va - icm - vb + icm) / feedback
        low, high = -abs(drive), abs(drive)
        for _ in range(100):
            middle = (low + high) / 2
            if middle + ota(middle) / beta > drive:
                high = middle
            else:
                low = middle
        vout = middle
        vid = ota(vout)
        ref = 0.8 + 0.25 * 4e-12 / units
        for when in (frame["read_before"] - 1e-9, frame["read_before"]):
            points[when] = [0.8, 0.8, 0.8, 1.5, 1.5, 1.1, 1.1]
        points[frame["read_after"]] = [va, vb, ref, 1.5, 1.5, 1.1, 1.1]
        points[frame["read_held"]] = [va, vb, ref, 1.5, 1.5, 1.1, 1.1]
        held = [va, vb, ref, 1.5 + vout / 2, 1.5 - vout / 2, icm + vid / 2, icm - vid / 2]
        points[frame["read_out"] - 60e-9] = held
        points[frame["read_out"]] = held
        points[frame["read_out"] + 1e-9] = [0.8, 0.8, 0.8, 1.5, 1.5, 1.1, 1.1]
    time = np.array(sorted(points))
    columns = np.array([points[t] for t in time]).T
    return time, list(columns), frames


def synthetic_amplifier(feedback, ota_gain, ota_swing, bench=4.05e-12, units=4.02e-12):
    """Amplifier waveforms that follow the model's transfer at every time the fit reads."""
    return synthetic_transfer(feedback, model_ota(ota_gain, ota_swing), bench, units)


def test_amplifier_fit_recovers_cf_gain_and_swing():
    time, columns, frames = synthetic_amplifier(1.95e-12, 2000.0, 0.9)
    fit = model.fit_amplifier(time, columns, frames)
    assert fit["feedback"] == pytest.approx(1.95e-12, rel=1e-4)
    assert fit["ota_gain"] == pytest.approx(2000.0, rel=1e-3)
    assert fit["ota_swing"] == pytest.approx(0.9, rel=1e-3)
    assert fit["input_load_a"] == pytest.approx(4.05e-12 - 4.02e-12 - 15e-15, rel=1e-6)
    assert fit["input_common_mode_1"] == pytest.approx(0.6, rel=1e-6)


def test_amplifier_fit_takes_no_compression_as_no_swing_limit():
    time, columns, frames = synthetic_amplifier(2e-12, 1e4, 1e9)
    fit = model.fit_amplifier(time, columns, frames)
    assert fit["ota_swing"] == 1e3
    assert fit["ota_gain"] == pytest.approx(1e4, rel=1e-3)


def test_amplifier_fit_fails_on_an_output_that_does_not_move():
    time, columns, frames = synthetic_amplifier(2e-12, 1e4, 1e9)
    columns[3] = np.full_like(columns[3], 1.5)
    columns[4] = np.full_like(columns[4], 1.5)
    with pytest.raises(MeasurementError, match="span only"):
        model.fit_amplifier(time, columns, frames)


def test_amplifier_fit_fails_on_a_clipped_output():
    time, columns, frames = synthetic_amplifier(2e-12, 1e4, 1e9)
    # the 0.62 V step clipped at 1.1 V of output, with no sign of it at the OTA's inputs
    window = (time >= frames[3]["read_out"] - 60e-9) & (time <= frames[3]["read_out"])
    columns[3] = np.where(window, 1.5 + 0.55, columns[3])
    columns[4] = np.where(window, 1.5 - 0.55, columns[4])
    with pytest.raises(MeasurementError, match="breaks charge conservation"):
        model.fit_amplifier(time, columns, frames)


def test_model_changeover_charge_sets_the_zero_signal_output(model_binary):
    binary, folder = model_binary
    parameters = dict(IDEAL, changeover_charge=4e-15)
    result = run_binary(binary, folder, parameters, [(1e-6, 0.0)])
    assert result.returncode == 0, result.stdout + result.stderr
    # seven changeovers from phase b to phase a a frame, 1 mV each on cap A, twice at the output
    assert model.parse_model_log(result.stdout, 1) == pytest.approx([0.014], abs=1e-9)


def test_amplifier_guard_passes_an_ota_the_model_describes():
    time, columns, frames = synthetic_amplifier(1.95e-12, 300.0, 1.1)
    fit = model.fit_amplifier(time, columns, frames)
    assert fit["misfit"] < 1e-6
    assert fit["conservation"] < 1e-9


def test_amplifier_guard_trips_on_a_compressing_ota():
    # a tanh OTA conserves charge exactly, but its compression near 1.26 V is steeper
    # than the model's cubic: about 3 mV off at full scale, past the 2 mV of the row
    time, columns, frames = synthetic_transfer(2e-12, tanh_ota(100.0, 1.26))
    fit = model.fit_amplifier(time, columns, frames)
    assert fit["misfit"] > 2e-3
    assert fit["conservation"] < 1e-9


def test_amplifier_output_known_answers():
    # an ideal OTA gives the drive; a finite one loses 1/(A beta) of it
    assert model.amplifier_output(0.5, 2e-12, 1 / 3, 1e12, 1e3) == pytest.approx(0.5, abs=1e-9)
    assert model.amplifier_output(-0.3, 2e-12, 0.5, 100.0, 1e3) == pytest.approx(-0.3 / 1.02, rel=1e-6)
    # at the swing the OTA's gain has halved
    assert model.amplifier_output(1.0 + 2 / 50, 2e-12, 0.5, 100.0, 1.0) == pytest.approx(1.0, rel=1e-9)


CHANNEL_TEXT = """.subckt other a vss
cw_a a vss 99f
.ends
.subckt bollard_null_analog avdd vss pd capa capb
+ outp outn
cw_pd pd vss 30f
cw_pdwell pd vss 22f  $ the well
cw_capa capa vss 15f ; pin to switch
cw_capb capb vss 1.5e-14
cw_far far vss 20f
.ends
"""


def test_wire_estimates_come_from_the_channel(tmp_path):
    path = tmp_path / "channel.spice"
    path.write_text(CHANNEL_TEXT)
    estimates = model.wire_estimates(path)
    assert [(name, net) for name, net, _ in estimates] == [
        ("cw_pd", "pd"), ("cw_pdwell", "pd"), ("cw_capa", "capa"), ("cw_capb", "capb"), ("cw_far", "far")]
    assert model.wire_on("pd", estimates) == pytest.approx(52e-15, rel=1e-12)
    assert model.wire_on("capb", estimates) == pytest.approx(15e-15, rel=1e-12)
    assert model.wire_lines({"pd", "capa"}, estimates) == (
        "cw_pd pd 0 3e-14\ncw_pdwell pd 0 2.2e-14\ncw_capa capa 0 1.5e-14\n")


def test_wire_estimates_fail_on_a_garbled_or_missing_channel(tmp_path):
    path = tmp_path / "channel.spice"
    path.write_text(CHANNEL_TEXT.replace("cw_capa capa vss 15f", "cw_capa capa vss fifteen"))
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        model.wire_estimates(path)
    path.write_text(CHANNEL_TEXT.replace(".ends\n", "", 2))
    with pytest.raises(MeasurementError, match="no whole subcircuit"):
        model.wire_estimates(path)
    with pytest.raises(MeasurementError, match="no such netlist"):
        model.wire_estimates(tmp_path / "absent.spice")


def test_block_decks_carry_the_channels_wire_estimates():
    estimates = model.wire_estimates()
    assert model.wire_on("capa", estimates) > 0
    moved = [(name, net, value * 2) for name, net, value in estimates]
    frontend, _ = model.frontend_deck("header.spice", "cells.spice", estimates=moved)
    amplifier, _ = model.amplifier_deck("header.spice", "cells.spice", estimates=moved)
    for name, net, value in moved:
        line = f"{name} {net} 0 {value:.6g}\n"
        assert line in frontend
        if net in model.AMPLIFIER_NETS:
            assert line in amplifier


def test_capacitor_units_come_from_the_integrator(tmp_path):
    unit, count = model.capacitor_units()
    assert unit.startswith("cap_cmim ") and count == 4
    path = tmp_path / "integrator.spice"
    path.write_text(".subckt correlating_integrator capa capb vss\nxca1 capa vss cap_cmim w=2u l=2u\n"
                    "xcb1 capb vss cap_cmim w=2u l=2u\nxcb2 capb vss cap_cmim w=2u l=2u\n.ends\n")
    with pytest.raises(MeasurementError, match="equal numbers"):
        model.capacitor_units(path)


def test_frame_deck_leaves_paths_to_ngspice():
    deck = model.frame_deck("/Run/header.spice", "/Run/cells.spice")
    assert str(model.ROOT) not in deck
    assert ".include $ROOT/circuits/channel.spice" in deck
    assert ".include $PDK_ROOT/ihp-sg13g2/" in deck
    assert 'sim_args=["./sequencer.vvp"]' in deck
    assert deck.count("ibeacon") == 2 and "{tframe0+1*tframe+48*tclk}" in deck
    assert "tran 5n 30.35u uic" in deck
    with pytest.raises(MeasurementError, match="one ambient"):
        model.frame_deck("h", "n", [(0.0, 0.0), (1e-6, 0.0)])


def test_run_ngspice_fails_without_its_sequencer(tmp_path, monkeypatch):
    def fake(command, folder, log, env=None):
        (folder / log).write_text("$root/build/rtl/sequencer.vvp: Unable to open input file.\n")
        (folder / "frames.txt").write_text("")
        return 1.0
    monkeypatch.setattr(model, "run_logged", fake)
    with pytest.raises(MeasurementError, match="Unable to open"):
        model.run_ngspice(tmp_path, "frame.sp", ["frames.txt"])


def test_compared_plans_follow_the_decks():
    # the linearity row is judged at tt alone
    assert [item["name"] for item in model.compared_plans("ff_hot")] == ["gain_iamb_0", "gain_iamb_5e-06"]
    plans = {item["name"]: item for item in model.compared_plans("tt")}
    assert sorted(plans) == ["gain_iamb_0", "gain_iamb_5e-06", "linearity"]
    assert np.allclose(plans["gain_iamb_5e-06"]["plan"], [(5e-6, 0.0), (5e-6, 500e-9)], rtol=1e-12)
    assert plans["linearity"]["plan"][0] == (1e-6, 0.0) and len(plans["linearity"]["plan"]) == 6
    assert plans["linearity"]["first"] == 1 and plans["gain_iamb_0"]["first"] == 0


def test_frame_gap_known_answer_and_failures():
    assert model.frame_gap_mv([0.0, 0.5, 1.0], [0.003, 0.498, 1.001]) == pytest.approx(3.0)
    assert model.frame_gap_mv([0.0, 0.5, 1.0], [0.003, 0.498, 1.001], first=1) == pytest.approx(2.0)
    with pytest.raises(MeasurementError, match="2 model frames against 3"):
        model.frame_gap_mv([0.0, 0.5], [0.0, 0.5, 1.0])
    with pytest.raises(MeasurementError, match="not a number"):
        model.frame_gap_mv([0.0, float("nan")], [0.0, 0.5])


def write_sign_off(root, corner="tt", gain_offset=0.002, linearity_offset=-0.001):
    """A sign-off's gain and linearity post logs, and the model logs of its model bench."""
    model_folder = root / "spec" / "model" / corner
    model_folder.mkdir(parents=True)
    for item in model.compared_plans(corner):
        outputs = [2.0e6 * beacon for _, beacon in item["plan"]]
        (model_folder / f"model_{item['name']}.log").write_text("".join(
            f"frame {index} ambient {ambient:.6e} beacon {beacon:.6e} vout {vout:.9e}\n"
            for index, ((ambient, beacon), vout) in enumerate(zip(item["plan"], outputs))))
        offset = gain_offset if item["bench"] == "gain" else linearity_offset
        folder = root / "spec" / item["bench"] / f"{corner}{item['suffix']}"
        folder.mkdir(parents=True)
        # the linearity bench's settling frame is far off and not compared
        transistor = [vout + offset for vout in outputs]
        if item["first"]:
            transistor[0] += 0.05
        (folder / "post.log").write_text("".join(
            f"frame{index}_vout_mv = {vout * 1e3:.4f}\n" for index, vout in enumerate(transistor, 1))
            + "still_mv = 0.001\n")
    return model_folder


def test_deck_gaps_from_a_finished_sign_off(tmp_path):
    folder = write_sign_off(tmp_path)
    gaps = model.deck_gaps(folder, tmp_path / "spec", "tt")
    assert gaps == pytest.approx({"gain": 2.0, "linearity": 1.0}, abs=1e-6)


def test_deck_gaps_fail_on_an_unfinished_or_garbled_run(tmp_path):
    folder = write_sign_off(tmp_path)
    log = tmp_path / "spec" / "linearity" / "tt" / "post.log"
    log.write_text(log.read_text().replace("frame3_vout_mv = ", "frame3_vout_mv = x"))
    with pytest.raises(MeasurementError, match="frame3_vout_mv"):
        model.deck_gaps(folder, tmp_path / "spec", "tt")
    log.unlink()
    with pytest.raises(MeasurementError, match="has not finished"):
        model.deck_gaps(folder, tmp_path / "spec", "tt")
    with pytest.raises(MeasurementError, match="no gain run"):
        model.deck_gaps(folder, tmp_path / "elsewhere", "tt")


def test_model_gaps_at_every_corner(tmp_path, capsys):
    from bollard_null import model_gaps
    for corner in ("tt", "ss_cold", "ff_hot"):
        write_sign_off(tmp_path, corner)
    assert model_gaps.main(["--runs", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["tt", "2.0000", "1.0000"] and len(lines) == 4
    assert lines[3].split() == ["ff_hot", "2.0000", "not", "run"]
    (tmp_path / "spec" / "gain" / "ff_hot_iamb_0" / "post.log").unlink()
    assert model_gaps.main(["--runs", str(tmp_path)]) == 1


def test_bench_capacitors_come_from_the_frame_benches(tmp_path):
    capacitors = model.bench_capacitors()
    assert capacitors["cpd"] == ("pd", pytest.approx(1e-12))
    assert model.bench_lines(["cload_p"], {"cload_p": ("outp", 1e-12)}) == "cload_p outp 0 1e-12\n"
    with pytest.raises(MeasurementError, match="no capacitor cload_n"):
        model.bench_lines(["cload_n"], {"cload_p": ("outp", 1e-12)})
    path = tmp_path / "bench.spice"
    path.write_text("cpd pd 0 one\n")
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        model.bench_capacitors(path)


def test_deck_gaps_of_one_bench(tmp_path):
    folder = write_sign_off(tmp_path)
    (tmp_path / "spec" / "linearity" / "tt" / "post.log").unlink()
    assert model.deck_gaps(folder, tmp_path / "spec", "tt", benches=["gain"]) == pytest.approx(
        {"gain": 2.0}, abs=1e-6)
