import math
from pathlib import Path

import pytest

from bollard_null import sweeps
from bollard_null.sweeps import SweepError

CASES = Path(__file__).parent / "cases"


def test_worst_of_a_lone_maximum_in_both_orders():
    row = {"max": 100}
    assert sweeps.worst_value([20.0, 120.0, 40.0], row) == 120.0
    assert sweeps.worst_value([40.0, 120.0, 20.0][::-1], row) == 120.0


def test_worst_of_a_lone_minimum_in_both_orders():
    row = {"min": 60}
    assert sweeps.worst_value([71.9, 64.2], row) == 64.2
    assert sweeps.worst_value([64.2, 71.9], row) == 64.2


def test_worst_of_two_bounds_is_the_nearest_to_either():
    row = {"min": 425, "max": 575}
    assert sweeps.worst_value([440.0, 565.0], row) == 565.0
    assert sweeps.worst_value([565.0, 440.0], row) == 565.0
    assert sweeps.worst_value([430.0, 565.0], row) == 430.0


def test_worst_without_a_bound_keeps_the_sign():
    assert sweeps.worst_value([3.0, -5.0, 1.0]) == -5.0
    assert sweeps.worst_value([-5.0, 3.0, 1.0][::-1]) == -5.0
    assert sweeps.worst_value([-2.0, 4.0]) == 4.0


def test_worst_of_nothing_fails():
    with pytest.raises(SweepError):
        sweeps.worst_value([], {"max": 1})


def test_mean_and_sample_sigma():
    mean, sigma = sweeps.statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(SweepError):
        sweeps.statistics([1.0])


def test_meets_both_bounds():
    assert sweeps.meets(99.9, {"max": 100})
    assert not sweeps.meets(100.1, {"max": 100})
    assert not sweeps.meets(59.0, {"min": 60})
    assert not sweeps.meets(float("nan"), {"max": 100})


def test_figures_from_echo_and_measure_lines():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "v(pd) = 2.3373957717e+00\n"
            "fcross              =  8.306851e+05\n"
            "fcross              =  -2.562161e+06 at= 1e-6\n"
            "pm_sampling_deg = 87.7686\n"
            "hold droop from sampling to the end of the window 0.4 mV\n")
    figures = sweeps.figure_lines(text)
    assert figures == {"fcross": [8.306851e5, -2.562161e6], "pm_sampling_deg": [87.7686]}


def test_sample_values_are_ordered_by_sample():
    values = [("residual", "tt", 25.0, "nA"),
              ("residual_mismatch", "tt sample 10", 30.0, "nA"),
              ("residual_mismatch", "tt sample 2", 20.0, "nA"),
              ("residual_mismatch", "tt sample 1", 10.0, "nA")]
    assert sweeps.sample_values(values, "residual_mismatch") == [(1, 10.0), (2, 20.0), (10, 30.0)]


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nresidual,tt,2#5,nA,schematic\n")
    with pytest.raises(SweepError, match="not a number"):
        sweeps.read_values(path)
    path.write_text("row,where,value,unit,netlist\nresidual,tt\n")
    with pytest.raises(SweepError, match="fields"):
        sweeps.read_values(path)
    with pytest.raises(SweepError, match="no values table"):
        sweeps.read_values(tmp_path / "absent.csv")


def test_garbled_status_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst |\n|---|---|---|\n| residual | at most 100 |\n")
    with pytest.raises(SweepError, match="cells"):
        sweeps.read_status(path)
    path.write_text("no table\n")
    with pytest.raises(SweepError, match="not a specification table"):
        sweeps.read_status(path)


def test_configuration_follows_its_include(tmp_path):
    (tmp_path / "inner.toml").write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "a"\nfigure = "b.c"\nmax = 1\n')
    (tmp_path / "outer.toml").write_text('include = "inner.toml"\n[[corner]]\nname = "hot"\n')
    configuration = sweeps.load_configuration(tmp_path / "outer.toml", tmp_path)
    assert [corner["name"] for corner in configuration["corner"]] == ["tt", "hot"]
    assert [corner["name"] for corner in configuration["own_corners"]] == ["hot"]
    assert sweeps.row_by_name(configuration, "a")["max"] == 1
    with pytest.raises(SweepError):
        sweeps.load_configuration(tmp_path / "absent.toml", tmp_path)


def test_sample_values_of_a_row_with_parameter_values():
    values = [("offset_dark_mismatch", "tt sample 2 iamb=0", -5.0, "mV"),
              ("offset_dark_mismatch", "tt iamb=0 sample 1", 3.0, "mV"),
              ("offset_dark_mismatch", "tt iamb=0", 9.0, "mV")]
    assert sweeps.sample_values(values, "offset_dark_mismatch") == [(1, 3.0), (2, -5.0)]
