import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/characteristics"
sys.path.insert(0, str(ROOT / "doc"))

import characteristics as ch  # noqa: E402

TC_REF = {"tc_ref": {"name": "tc_ref", "max": 300, "unit": "ppm/C", "about": "box TC"}}


def test_min_typical_max_over_corners():
    values = ch.read_values(CASES / "values.csv")
    row = ch.table({"ibias": TC_REF}, {"ibias": values}, {"ibias": "core extracted"}).splitlines()[2]
    assert row == "| tc_ref | at most 300 | 52.3 | 52.3 | 160 | ppm/C | core extracted | box TC |"


def test_every_typical_value_is_shown():
    values = ch.read_values(CASES / "startup.csv")
    startup = {"startup": {"name": "startup", "min": 90, "unit": "%", "about": "smallest loop current"}}
    row = ch.table({"ibias": startup}, {"ibias": values}, {"ibias": "core extracted"}).splitlines()[2]
    assert row == ("| startup | at least 90 | 98.5 | 99.99, 100, 102.6, 104.4, 101.2, 100.7 | 104.4 | % "
                   "| core extracted | smallest loop current |")


def test_row_not_run_is_said():
    row = ch.table({"ibias": TC_REF}, {"ibias": {}}, {"ibias": "core extracted"}).splitlines()[2]
    assert "not run" in row


def test_garbled_value_fails():
    with pytest.raises(ch.TableError, match="not a number"):
        ch.read_values(CASES / "garbled.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(ch.TableError, match="was not written"):
        ch.read_values(tmp_path / "values.csv")


def test_markers_must_be_present_once():
    block = "new"
    text = f"head\n{ch.BEGIN}\nold\n{ch.END}\ntail\n"
    assert ch.replace(text, block, "doc") == f"head\n{ch.BEGIN}\nnew\n{ch.END}\ntail\n"
    with pytest.raises(ch.TableError):
        ch.replace("head\ntail\n", block, "doc")
    with pytest.raises(ch.TableError):
        ch.replace(text + ch.BEGIN, block, "doc")


def netlist_file(tmp_path, config, first_line):
    path = tmp_path / "signoff" / config / "netlists/ibias_core.spice"
    path.parent.mkdir(parents=True)
    path.write_text(first_line)
    return tmp_path


def test_core_netlist_named_from_the_run(tmp_path):
    build = netlist_file(tmp_path, "ibias", "* ibias_core, extracted by Magic\n.subckt ibias_core VDD\n")
    assert ch.core_netlist(build, "ibias") == "core extracted, DAC schematic"
    build = netlist_file(tmp_path, "ibias_core", "** sch_path: ibias_ptat.sch\n")
    assert ch.core_netlist(build, "ibias_core") == "core schematic"


def test_missing_or_empty_core_netlist_fails(tmp_path):
    with pytest.raises(ch.TableError, match="was not written"):
        ch.core_netlist(tmp_path, "ibias")
    build = netlist_file(tmp_path, "ibias", "")
    with pytest.raises(ch.TableError, match="is empty"):
        ch.core_netlist(build, "ibias")
