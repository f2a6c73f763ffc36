import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import curves
import ibias_tb as tb
import spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plot_curves as plot

CONDITIONS = {"tt": ("tt", "nom", 27, 1.8), "ss_cold": ("ss", "high", -40, 1.62), "ff_hot": ("ff", "low", 105, 1.98)}


@pytest.fixture
def run(cases, tmp_path):
    """The hand-written run of tt, copied to a folder that the test may spoil."""
    folder = tmp_path / "tt"
    shutil.copytree(cases / "curves", folder)
    return folder


@pytest.fixture
def runs(cases, tmp_path):
    """The hand-written run under each corner's name, as signoff lays the three out."""
    root = tmp_path / "runs"
    for corner, (process, resistors, temp, vdd) in CONDITIONS.items():
        folder = plot.run_folder(root, corner)
        shutil.copytree(cases / "curves", folder)
        (folder / curves.CONDITIONS[0]).write_text(
            f"corner = {corner}\nprocess = {process}\nresistors = {resistors}\ntemp_c = {temp}\n"
            f"vdd_v = {vdd}\ntrim_code = 17\n")
    return root


# BENCH TABLES

def test_a_table_reads_back_as_written(tmp_path):
    assert curves.write_table(tmp_path, "iref", [(-40, 3.98485), (27, 4.0), (105, 4.01234)]) == 3
    table = curves.read_table(tmp_path, "iref")
    assert table["temp_c"].tolist() == [-40, 27, 105]
    assert table["iref_ua"] == pytest.approx([3.98485, 4.0, 4.01234])


def test_the_bench_refuses_a_nan_a_short_row_or_a_missing_condition(tmp_path):
    with pytest.raises(curves.TableError, match="NaN"):
        curves.write_table(tmp_path, "iref", [(-40, 4.0), (27, float("nan"))])
    with pytest.raises(curves.TableError, match="columns"):
        curves.write_table(tmp_path, "sink", [(0.9, 126.0)])
    with pytest.raises(curves.TableError, match="conditions"):
        curves.write_conditions(tmp_path, {"corner": "tt", "trim_code": 17})


def test_a_garbled_or_missing_simulator_table_fails(cases, tmp_path):
    with pytest.raises(curves.TableError, match="garbled"):
        curves.simulator_table(cases / "curves_wave_garbled.txt", 3)
    with pytest.raises(curves.TableError, match="not written"):
        curves.simulator_table(tmp_path / "wave.txt", 3)
    rows = np.column_stack([np.arange(12.0), np.ones(12)])
    rows[5, 1] = np.nan
    np.savetxt(tmp_path / "wave.txt", rows)
    with pytest.raises(curves.TableError, match="finite"):
        curves.simulator_table(tmp_path / "wave.txt", 2)
    np.savetxt(tmp_path / "wave.txt", rows[:4])
    with pytest.raises(curves.TableError, match="finite"):
        curves.simulator_table(tmp_path / "wave.txt", 2)


def test_the_kit_header_adds_klu_unless_a_noise_analysis_follows(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include models.spice\n.temp 27\n.param vdd=1.8\n")
    env = spice.SignoffEnv(header=header, netlist=header, folder=tmp_path, corner="tt", process="tt",
                           temp=27.0, vdd=1.8, seed=None)
    lines = tb.header(env, 27, 1.8).splitlines()
    assert lines.count(".option klu") == 1
    assert [line for line in lines if line != ".option klu"] == tb.header(env, 27, 1.8, klu=False).splitlines()
    assert ".option klu" not in tb.header(env, 27, 1.8, klu=False)


def test_the_kit_header_skips_newtons_first_try_for_operating_points_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include models.spice\n.temp 27\n.param vdd=1.8\n")
    env = spice.SignoffEnv(header=header, netlist=header, folder=tmp_path, corner="tt", process="tt",
                           temp=27.0, vdd=1.8, seed=None)
    assert tb.header(env, 27, 1.8).splitlines().count(tb.DC_OPTIONS) == 1
    assert tb.header(env, 27, 1.8, klu=False).splitlines().count(tb.DC_OPTIONS) == 1
    transient = tb.header(env, 27, 1.8, dc=False)
    assert "noopiter" not in transient and "itl2" not in transient


def test_the_sweeps_hold_their_nominal_points():
    assert tb.SINK_VOLTS in curves.SINKS and tb.TRIM_VDD in curves.SUPPLIES
    assert list(curves.SINKS) == sorted(curves.SINKS)
    assert curves.TEMPS[0] == -40 and curves.TEMPS[-1] == 105
    assert curves.BIT_CODES == (0, *(1 << bit for bit in range(6)), 63)


# LINEARITY

def test_dnl_and_inl_from_a_few_bit_currents(run):
    """The low range's MSB is one LSB too wide: 66 uA against 64, with 128 uA at code 63."""
    results = plot.linearity(curves.read_run(run)[1])
    low, high = results["low"], results["high"]
    assert low.lsb == pytest.approx(128 / 63)
    assert low.dnl_max == pytest.approx(31 / 32)
    assert low.dnl[31] == pytest.approx(31 / 32)
    assert low.dnl[0] == pytest.approx(-1 / 64)
    assert low.inl_max == pytest.approx(31 / 64)
    assert low.inl[31] == pytest.approx(-31 / 64) and low.inl[32] == pytest.approx(31 / 64)
    assert high.dnl_max == pytest.approx(0, abs=1e-12)
    assert high.inl_max == pytest.approx(0, abs=1e-12)


def test_bits_that_do_not_add_up_fail(run):
    path = run / curves.TABLES["bits"][0]
    path.write_text(path.read_text().replace("7,128.0,", "7,128.1,"))
    with pytest.raises(curves.TableError, match="sum of its bits"):
        plot.linearity(curves.read_run(run)[1])


# READING A RUN

def test_figures_of_the_hand_written_run(run):
    conditions, tables = curves.read_run(run)
    assert conditions == {"corner": "tt", "process": "tt", "resistors": "nom", "temp_c": 27.0, "vdd_v": 1.8,
                          "trim_code": 17}

    low, high, tc = plot.iref_figures(tables)
    assert (low, high) == (3.985, 4.01)
    assert tc == pytest.approx(0.025 / 3.99625 / 145 * 1e6)

    sinks = plot.sink_figures(tables)
    assert sinks["low"][0] == pytest.approx(0.5 / 126 * 100)
    assert sinks["high"][1] == pytest.approx(-48 / 1008 * 100)

    change = plot.supply_change(tables)
    assert change["low"] == pytest.approx([-0.1, 0, 0.1])
    assert change["high"][-1] == pytest.approx(1.5 / 1008 * 100)

    assert plot.noise_at(tables) == 26.0
    # IOUT leaves the 1% band (10.08 uA) last between 200 us (18 uA off) and 300 us (8 uA off)
    assert plot.power_up_time(tables) == pytest.approx(200 + 100 * (18 - 10.08) / 10)


@pytest.mark.parametrize("table", list(curves.TABLES))
def test_a_missing_table_fails(run, table):
    (run / curves.TABLES[table][0]).unlink()
    with pytest.raises(curves.TableError, match="missing"):
        curves.read_run(run)


@pytest.mark.parametrize("old, new, message", [
    ("temp_c,iref_ua", "temp_c,iout_ua", "columns"),
    ("60,3.99", "60,three", "line 4"),
    ("60,3.99", "60", "line 4"),
    ("60,3.99", "60,nan", "finite"),
    ("60,3.99", "20,3.99", "rise"),
])
def test_a_garbled_table_fails(run, old, new, message):
    path = run / curves.TABLES["iref"][0]
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(curves.TableError, match=message):
        curves.read_run(run)


def test_a_run_with_steps_supplies_or_spots_out_of_place_fails(run):
    bits = run / curves.TABLES["bits"][0]
    text = bits.read_text()
    bits.write_text(text.replace("\n3,", "\n9,"))
    with pytest.raises(curves.TableError, match="steps 0 to 7"):
        curves.read_run(run)
    bits.write_text(text)

    supply = run / curves.TABLES["supply"][0]
    supply.write_text(supply.read_text().replace("1.98,", "2.0,"))
    with pytest.raises(curves.TableError, match="supplies"):
        curves.read_run(run)
    supply.write_text(supply.read_text().replace("2.0,", "1.98,"))

    noise = run / curves.TABLES["noise"][0]
    noise.write_text(noise.read_text().replace("100000,", "120000,"))
    with pytest.raises(curves.TableError, match="100000 Hz"):
        curves.read_run(run)


def test_garbled_conditions_fail(run):
    path = run / curves.CONDITIONS[0]
    text = path.read_text()
    path.write_text(text.replace("trim_code = 17", "trim_code = seventeen"))
    with pytest.raises(curves.TableError, match="trim_code"):
        curves.read_conditions(run)
    path.write_text(text.replace("vdd_v = 1.8\n", ""))
    with pytest.raises(curves.TableError, match="lacks vdd_v"):
        curves.read_conditions(run)
    path.write_text(text + "corner = ff_hot\n")
    with pytest.raises(curves.TableError, match="each once"):
        curves.read_conditions(run)


# PLOTS AND RECORD

def test_plots_and_record(runs, tmp_path):
    out = tmp_path / "doc"
    plot.main(runs, out, revision_text="commit 0000000")
    for name in plot.PLOTS.values():
        data = (out / name).read_bytes()
        assert len(data) < 100_000
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and int.from_bytes(data[16:20], "big") == 600
    record = (out / "curves.md").read_text()
    assert "generated by `make curves` on commit 0000000" in record
    assert "extraction of the reference core" in record
    assert all(f"]({name})" in record for name in plot.PLOTS.values())
    assert "| ss_cold | ss | high | -40 C | 1.62 V | 17 |" in record
    assert "| low range, DNL and INL (LSB) | 0.97, 0.48 | 0.97, 0.48 | 0.97, 0.48 |" in record


def test_a_corner_of_another_name_fails(runs, tmp_path):
    folder = plot.run_folder(runs, "ff_hot")
    path = folder / curves.CONDITIONS[0]
    path.write_text(path.read_text().replace("corner = ff_hot", "corner = tt"))
    with pytest.raises(plot.CurveError, match="not ff_hot"):
        plot.read_runs(runs)


def test_a_missing_corner_stops_the_script(runs, tmp_path):
    shutil.rmtree(plot.run_folder(runs, "ff_hot"))
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plot_curves.py"), str(runs), str(tmp_path / "doc")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ff_hot" in result.stderr and "missing" in result.stderr
    assert not (tmp_path / "doc" / "curves.md").exists()


def test_the_record_quotes_the_make_target():
    text = (ROOT / "Makefile").read_text()
    recipe = text[text.index("\ncurves:"):]
    recipe = recipe[:recipe.index("\n\n")]
    assert plot.COMMANDS[0].replace("signoff sim benches/records.toml", "$(RECORDS)") in recipe
    assert plot.COMMANDS[1].replace("python3", "$(PYTHON)") in recipe


def test_the_record_names_its_commit(tmp_path, monkeypatch):
    assert re.fullmatch(r"commit [0-9a-f]{7,}(, with uncommitted changes)?", plot.revision())
    monkeypatch.setattr(plot, "ROOT", tmp_path)
    assert plot.revision() == "a working tree outside git"
