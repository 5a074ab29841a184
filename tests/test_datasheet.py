from pathlib import Path

import numpy as np
import pytest

from sieve import datasheet, model

ROOT = Path(__file__).resolve().parent.parent


def signoff_tree(root, values):
    for config in ("channel", "integrator1"):
        (root / config / "spec").mkdir(parents=True)
    (root / "channel" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    (root / "integrator1" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")


def test_rows_and_printed_figures(tmp_path):
    signoff_tree(tmp_path, ["gain_2k,tt,-0.26,dB,schematic", "gain_2k,ff_cold,-0.29,dB,schematic"])
    folder = tmp_path / "channel" / "spec" / "response" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("gain_4k_db = -3.01\ncpu_s = 260\n")
    run = datasheet.Run(tmp_path)
    values, unit, netlist = run.row("gain_2k")
    assert values == {"tt": -0.26, "ff_cold": -0.29} and unit == "dB" and netlist == "schematic"
    assert run.figure("response", "post.log", "gain_4k_db", ("tt",)) == {"tt": -3.01}


def test_missing_row_log_or_figure_fails(tmp_path):
    signoff_tree(tmp_path, ["gain_2k,tt,-0.26,dB,schematic"])
    run = datasheet.Run(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        run.row("noise")
    with pytest.raises(datasheet.DatasheetError):
        run.printed("response", "tt", "post.log")
    folder = tmp_path / "channel" / "spec" / "response" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("error: nothing\n")
    with pytest.raises(datasheet.DatasheetError):
        run.printed("response", "tt", "post.log")


def test_min_typ_max_in_both_orders():
    for values in ({"tt": 2.0, "ss_cold": 1.0, "ff_cold": 3.0}, {"ff_cold": 3.0, "ss_cold": 1.0, "tt": 2.0}):
        text = datasheet.table([datasheet.Line("Gain", "here", values, "dB", "schematic")], "a run")
        assert "     - 1.00\n     - 2.00\n     - 3.00\n     - dB" in text


# digits by margin

def test_step_is_a_tenth_to_a_hundredth_of_the_margin():
    for values, limits, margin in (([-0.285556, -0.264064], (-0.464, -0.064), 0.178444),
                                   ([3985.99, 3996.34], (3880, 4120), 105.99),
                                   ([65.2752], (55, None), 10.2752),
                                   ([39.91, 37.21], (None, 50), 10.09),
                                   ([0.0343352], (None, 0.05), 0.0156648)):
        step = 10.0 ** datasheet.decade(values, limits)
        assert margin / 100 < step <= margin / 10


def test_figures_print_to_their_margin():
    def printed(value, values, limits=(None, None)):
        return datasheet.number(value, datasheet.decade(values, limits))

    assert printed(-0.285556, [-0.285556, -0.264064], (-0.464, -0.064)) == "-0.29"
    assert printed(3996.34, [3985.99, 3996.34], (3880, 4120)) == "4000"
    assert printed(3968.49, [3968.49, 3997.96], (3880, 4120)) == "3968"
    assert printed(0.0011611, [0.0011611], (None, 0.1)) == "0.001"
    assert printed(53.832649, [53.832649], (45, None)) == "53.8"
    assert printed(-0.0003969, [-0.0155161, -0.0003969], (-0.1, 0.1)) == "0.000"


def test_lines_without_a_limit_keep_three_digits():
    assert datasheet.number(80.05, datasheet.decade([80.05, 82.5])) == "80.1"
    assert datasheet.number(-3.0415, datasheet.decade([-3.0415, -3.0183])) == "-3.04"
    assert datasheet.number(-1.9527, datasheet.decade([-1.9527, 4.8931])) == "-1.95"
    assert datasheet.number(0.0, datasheet.decade([0.0])) == "0"
    # a figure on its limit has no margin to scale by
    assert datasheet.number(0.1583, datasheet.decade([0.1583, 0.0], (0, None))) == "0.158"


def test_limits_come_from_the_configurations_and_their_includes():
    limits = datasheet.read_limits(root=ROOT)
    assert limits["gain_2k"] == (-0.464, -0.064)
    assert limits["corner_frequency_extracted"] == (3880, 4120)
    assert limits["ripple_rejection_extracted"] == (55, None)
    assert limits["clock_phase"] == (1.85, None)
    assert limits["power"] == (None, 0.9)


# ripple lines

def ripple_table(nominal, mismatch):
    limits = {"ripple_rejection": (55, None), "ripple_rejection_mismatch": (55, None),
              "ripple_rejection_extracted": (55, None)}
    lines = datasheet.ripple_lines(nominal, mismatch, {"tt": 83.991}, limits)
    return lines, datasheet.table(lines, "a run")


def test_ripple_gives_the_worst_sample_and_marks_the_nominal_corners():
    nominal = {"tt": 206.02, "ss_cold": 139.239, "ss_hot": 107.547, "ff_cold": 90.6163}
    mismatch = {"tt sample 1": 81.7655, "tt sample 10": 65.2752, "tt sample 3": 76.5887}
    lines, text = ripple_table(nominal, mismatch)
    rejection, symmetry, extracted = lines
    assert rejection.values == {"tt sample 10": 65.2752}
    assert "worst of the ten mismatch samples at tt; the four corners ran without mismatch" in rejection.conditions
    assert "not a rejection" in symmetry.conditions and "worst at ff_cold" in symmetry.conditions
    assert "     - 65\n     - -\n     - -\n" in text
    assert "     - 91\n     - -\n     - -\n" in text
    assert "     - 84\n     - -\n     - -\n     - dB\n     - extracted" in text
    assert "206" not in text and "139" not in text


def test_ripple_corner_below_the_samples_shows_on_its_own_line():
    # the rejection line holds the mismatch samples alone, as its condition says; a weaker corner without
    # mismatch is printed as the worst of the no-mismatch line
    lines, text = ripple_table({"tt": 115.3, "ff_cold": 60.4}, {"tt sample 1": 71.2, "tt sample 2": 66.0})
    assert lines[0].values == {"tt sample 2": 66.0}
    assert lines[1].values == {"tt": 115.3, "ff_cold": 60.4} and "worst at ff_cold" in lines[1].conditions
    assert "     - 66\n     - -\n     - -\n" in text and "     - 60.4\n     - -\n     - -\n" in text


def test_parameters_survive_the_saved_file(tmp_path):
    params = model.ideal(temp_c=125.0, noise=True)
    path = tmp_path / "parameters.npz"
    datasheet.save_parameters(params, path)
    loaded = datasheet.load_parameters(path)
    assert loaded.temp_c == 125.0 and loaded.noise is True
    assert np.array_equal(loaded.ota1_output_v, params.ota1_output_v)
    model.check(loaded)
