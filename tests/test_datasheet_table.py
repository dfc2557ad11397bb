import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table as dt  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, text):
    path.write_text(text)
    return str(path)


def test_each_corner_lands_in_its_own_column(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "gain"\nfigure = "model.gain"\nmin = 1\nunit = "dB"\n'
                   'about = "a gain"\n[[spec]]\nname = "noise"\nfigure = "noise.vn"\nmax = 150\n')
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                   "gain,ff_hot,3,dB,configured\ngain,tt,1,dB,configured\ngain,ss_cold,2,dB,configured\n"
                   "noise,tt temp=125,101,,configured\n")
    text = dt.table(dt.read_rows(limits), dt.read_values(values))
    lines = text.splitlines()
    assert lines[2] == "| gain: a gain | ≥ 1 dB | 1 | 2 | 3 | model |"
    assert lines[3] == "| noise:  | ≤ 150 | 101 |  |  | extracted core, second integrator and bias |"


def test_row_without_a_value_fails(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "gain"\nfigure = "model.gain"\nmin = 1\n')
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nother,tt,1,,configured\n")
    with pytest.raises(dt.TableError):
        dt.table(dt.read_rows(limits), dt.read_values(values))


@pytest.mark.parametrize("name", ["garbled.dat", "empty.dat", "absent.csv"])
def test_bad_values_file_fails(name):
    with pytest.raises(dt.TableError):
        dt.read_values(os.path.join(CASES, name))


def test_spread_row_gives_both_ends(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "offset"\nfigure = "offset.offset_mv"\nmin = -8\n'
                   'max = 8\nunit = "mV"\nabout = "|offset|"\n')
    values = write(tmp_path / "values.csv", 'row,where,value,unit,netlist\n'
                   'offset,"tt, 3sigma of 30 samples",-6.5797,mV,configured\n'
                   'offset,"tt, 3sigma of 30 samples",5.2009,mV,configured\n')
    line = dt.table(dt.read_rows(limits), dt.read_values(values)).splitlines()[2]
    assert line == "| offset: \\|offset\\| | -8 to 8 mV | -6.58 to 5.201 |  |  | extracted core, second integrator and bias |"


@pytest.mark.parametrize("order", [1, -1])
def test_row_printed_many_times_gives_its_range_in_either_order(tmp_path, order):
    # eight 64-clock windows, as the settle bench prints them
    windows = [0.5, 0.48438, 0.5, 0.51562, 0.5, 0.5, 0.48438, 0.5][::order]
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "settle"\nfigure = "settle.density64"\nmin = 0.48\n'
                   'max = 0.52\nabout = "windows"\n')
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                   + "".join(f"settle,{corner},{value},,configured\n" for corner in ("tt", "ff_hot") for value in windows)
                   + "settle,ss_cold,0.49,,configured\nsettle,ss_cold,0.49,,configured\n")
    line = dt.table(dt.read_rows(limits), dt.read_values(values)).splitlines()[2]
    assert line == ("| settle: windows | 0.48 to 0.52 | 0.4844 to 0.5156 | 0.49 | 0.4844 to 0.5156 "
                    "| extracted core, second integrator and bias |")


def test_unbound_row_is_reported_and_a_bound_stretch_row_says_so(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "gain"\nfigure = "model.gain"\nstretch = true\n'
                   '[[spec]]\nname = "dr"\nfigure = "model.dr_db"\nmin = 74\nunit = "dB"\nstretch = true\n')
    rows = dt.read_rows(limits)
    assert [row[2] for row in rows] == ["reported", "≥ 74 dB (stretch)"]


def test_values_line_without_a_value_fails(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value\ngain,tt\n")
    with pytest.raises(dt.TableError):
        dt.read_values(values)


def test_chosen_rows_only_and_an_unknown_row_fails(tmp_path, capsys):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "gain"\nfigure = "model.gain"\nmin = 1\n'
                   '[[spec]]\nname = "noise"\nfigure = "noise.vn"\nmax = 150\n')
    config = write(tmp_path / "config.toml", "")
    values = write(tmp_path / "values.csv", "row,where,value\nnoise,tt,101\n")
    assert dt.main([values, "--limits", limits, "--config", config, "--rows", "noise"]) == 0
    assert capsys.readouterr().out.splitlines()[2] == "| noise:  | ≤ 150 | 101 |  |  | extracted core, second integrator and bias |"
    assert dt.main([values, "--limits", limits, "--config", config]) == 1
    assert dt.main([values, "--limits", limits, "--config", config, "--rows", "nois"]) == 1
