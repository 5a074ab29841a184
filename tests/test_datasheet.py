import numpy as np
import pytest

from sieve import datasheet, model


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
        text = datasheet.table([("Gain", "here", values, "dB", "schematic")], "a run")
        assert "     - 1\n     - 2\n     - 3\n     - dB" in text


def test_parameters_survive_the_saved_file(tmp_path):
    params = model.ideal(temp_c=125.0, noise=True)
    path = tmp_path / "parameters.npz"
    datasheet.save_parameters(params, path)
    loaded = datasheet.load_parameters(path)
    assert loaded.temp_c == 125.0 and loaded.noise is True
    assert np.array_equal(loaded.ota1_output_v, params.ota1_output_v)
    model.check(loaded)
