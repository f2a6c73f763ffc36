import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "doc"))

import monte_carlo_table  # noqa: E402
import montecarlo as mc  # noqa: E402
from record_commit import CommitError  # noqa: E402
from measure import MeasureError  # noqa: E402


def ideal_points(range_name, unit=2e-6, off=1e-9):
    bits = unit * mc.unit_counts(range_name)
    return np.concatenate(([off], off + bits, [off + bits.sum()]))


def write_sample(folder, corner, sample, low, high):
    path = folder / "spec" / "lin" / f"{corner}_sample_{sample}"
    path.mkdir(parents=True)
    for name, points in (("low", low), ("high", high)):
        np.savetxt(path / f"lin_{name}.txt", np.column_stack([np.arange(len(points)), points]))
    return path


# UNIT COUNTS

def test_unit_counts():
    assert list(mc.unit_counts("low")) == [1, 2, 4, 8, 16, 32]
    assert list(mc.unit_counts("high")) == [8, 16, 32, 64, 128, 256]
    with pytest.raises(MeasureError):
        mc.unit_counts("mid")


# MODEL

@pytest.mark.parametrize("range_name", ["low", "high"])
def test_zero_spread_is_linear(range_name):
    bits = mc.draw_bits(np.random.default_rng(1), mc.unit_counts(range_name), 0.0, 3)
    dnl, inl = mc.linearity(bits)
    assert np.all(np.abs(dnl) < 1e-12) and np.all(np.abs(inl) < 1e-12)


def test_one_doubled_unit_of_bit_0():
    # low range: bit 0 is 2 units, so code c carries c + (c odd) units against a 64/63 LSB, every
    # odd-to-even step is 0 (DNL -1) and INL is (63 (c odd) - c)/64, largest at c = 1 and 62
    bits = mc.unit_counts("low").astype(float)
    bits[0] += 1
    dnl, inl = mc.linearity(bits[None, :])
    assert dnl[0] == pytest.approx(1.0, rel=1e-9)
    assert inl[0] == pytest.approx(62 / 64, rel=1e-9)

    # high range: 9 units in bit 0, steps of 9 and 7 units against a 505/63 LSB
    bits = mc.unit_counts("high").astype(float)
    bits[0] += 1
    dnl, inl = mc.linearity(bits[None, :])
    assert dnl[0] == pytest.approx(64 / 505, rel=1e-9)
    assert inl[0] == pytest.approx(62 / 505, rel=1e-9)


def test_drawn_units_recover_sigma():
    units = mc.draw_bits(np.random.default_rng(7), np.ones(4, dtype=int), 0.01, 20_000)
    assert np.mean(units) == pytest.approx(1.0, abs=2e-4)
    assert np.std(units, ddof=1) == pytest.approx(0.01, rel=0.02)  # 8 standard errors


def test_bit_variance_scales_with_unit_count():
    counts = mc.unit_counts("high")
    bits = mc.draw_bits(np.random.default_rng(8), counts, 0.01, 10_000)
    assert np.mean(bits, axis=0) == pytest.approx(counts, rel=1e-3)
    ratio = np.var(bits, axis=0, ddof=1) / (counts * 0.01 ** 2)
    assert np.all(np.abs(ratio - 1) < 0.06)  # 4 standard errors; a doubled count reads 2


def test_worst_picks_the_larger_sample_in_either_order():
    good = ideal_points("low")
    bad = ideal_points("low")
    bad[1] += 1e-6  # bit 0 half an LSB high
    first = mc.worst_linearity(np.array([good, bad]))
    second = mc.worst_linearity(np.array([bad, good]))
    assert first[0] == second[0] and first[2] == second[2]
    assert (first[1], second[1]) == (1, 0)
    assert first[0] > 0.4


def test_summary_counts_every_failure():
    dnl = np.array([0.6, 0.1, 0.5, 0.2])
    inl = np.array([0.5, 1.2, 1.0, 0.1])
    summary = mc.summarize(dnl, inl, {"dnl": 0.5, "inl": 1.0}, 2)
    assert (summary["dnl_fails"], summary["inl_fails"], summary["either_fails"]) == (1, 1, 2)
    assert summary["yield"] == pytest.approx(0.5)
    assert summary["dnl_worst_of_group"][0] == pytest.approx(0.55)
    assert summary["inl_worst_of_group"][0] == pytest.approx(1.1)


def test_quantile_interval_brackets_the_quantile():
    values = np.random.default_rng(3).permutation(np.arange(10_000.0))
    middle, low, high = mc.quantile_interval(values)
    assert middle == pytest.approx(9989.001, rel=1e-9)
    assert (low, high) == (9982, 9996)


# SIGMA ESTIMATE

def test_chi_square_quantiles_at_100_degrees():
    assert mc.chi_square_quantile(-mc.CONFIDENCE_Z, 100) == pytest.approx(74.222, rel=1e-3)
    assert mc.chi_square_quantile(mc.CONFIDENCE_Z, 100) == pytest.approx(129.561, rel=1e-3)


def test_sigma_of_the_typed_case(cases):
    # Sample 2 is sample 1 scaled by 1.02 with bit 0 a further 10% high. With d = ln 1.1 the
    # per-sample scales differ by ln 1.02 + d/63, so the residuals are +-31d/63 on bit 0 and
    # -+d/126 on the other 62 units, and sigma^2 = (31/63) d^2 / 5.
    points = np.loadtxt(cases / "mc_bits_low.txt")
    estimate = mc.unit_sigma(points, mc.unit_counts("low"))
    step = math.log(1.1)
    assert estimate.dof == 5
    assert estimate.sigma == pytest.approx(step * math.sqrt(31 / 315), rel=1e-6)
    assert estimate.systematic[0] == pytest.approx(31 * step / 63, rel=1e-6)
    assert estimate.bit_ratio[0] == pytest.approx(5.0, rel=1e-6)  # bit 0 holds the whole sum
    assert estimate.systematic_error[0] == pytest.approx(estimate.sigma * math.sqrt((1 - 1 / 63) / 2), rel=1e-9)
    assert estimate.systematic_error[5] == pytest.approx(estimate.sigma * math.sqrt((1 / 32 - 1 / 63) / 2), rel=1e-9)
    assert estimate.low < estimate.sigma < estimate.high


def test_systematic_error_spreads_by_its_standard_error():
    # 2000 sets of 20 samples with no systematic error; the scatter of bit 0's estimate is
    # itself known to about 1.6% from 2000 sets
    rng = np.random.default_rng(3)
    counts = mc.unit_counts("low")
    estimates = []
    for _ in range(2000):
        bits = mc.draw_bits(rng, counts, 0.004, 20) * 2e-6
        estimates.append(mc.unit_sigma(np.column_stack([np.zeros(20), bits, bits.sum(axis=1)]), counts))
    spread = np.std([estimate.systematic[0] for estimate in estimates])
    assert spread == pytest.approx(np.mean([estimate.systematic_error[0] for estimate in estimates]), rel=0.06)


@pytest.mark.parametrize("range_name", ["low", "high"])
def test_sigma_estimate_recovers_the_drawn_sigma(range_name):
    rng = np.random.default_rng(11)
    counts = mc.unit_counts(range_name)
    bits = mc.draw_bits(rng, counts, 0.005, 2000) * rng.normal(1, 0.02, size=(2000, 1)) * 2e-6
    points = np.column_stack([np.zeros(2000), bits, bits.sum(axis=1)])
    estimate = mc.unit_sigma(points, counts)
    assert estimate.sigma == pytest.approx(0.005, rel=0.04)  # 5 standard errors
    assert estimate.low < 0.005 < estimate.high


def test_sigma_estimate_rejects_bad_points():
    points = np.array([ideal_points("low"), ideal_points("low")])
    with pytest.raises(MeasureError, match="at least 2"):
        mc.unit_sigma(points[:1], mc.unit_counts("low"))
    with pytest.raises(MeasureError, match="no mismatch"):
        mc.unit_sigma(points * [[1.0], [1.01]], mc.unit_counts("low"))
    points[1, 3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        mc.unit_sigma(points, mc.unit_counts("low"))
    points[1, 3] = 0.0
    with pytest.raises(MeasureError, match="dead"):
        mc.unit_sigma(points, mc.unit_counts("low"))


# RUN FOLDERS

def test_a_missing_bit_file_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, ideal_points("low"), ideal_points("high", 16e-6))
    path = write_sample(tmp_path, "tt", 2, ideal_points("low"), ideal_points("high", 16e-6))
    (path / "lin_high.txt").unlink()
    with pytest.raises(MeasureError, match="tt_sample_2/lin_high.txt was not written"):
        mc.read_runs(tmp_path)


def test_a_garbled_or_short_bit_file_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, ideal_points("low"), ideal_points("high", 16e-6))
    path = write_sample(tmp_path, "tt", 2, ideal_points("low"), ideal_points("high", 16e-6))
    (path / "lin_low.txt").write_text("0 1e-9\n1 2.0e-6 junk\n")
    with pytest.raises(MeasureError, match="lin_low.txt is garbled"):
        mc.read_runs(tmp_path)
    (path / "lin_low.txt").write_text("0 1e-9\n1 2.0e-6\n")
    with pytest.raises(MeasureError, match="one current for each of steps 0 to 7"):
        mc.read_runs(tmp_path)


def test_an_empty_run_folder_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="no lin mismatch samples"):
        mc.read_runs(tmp_path)
    assert mc.main([str(tmp_path), "--out", str(tmp_path / "model.json")]) == 1
    assert "error: no lin mismatch samples" in capsys.readouterr().err
    assert not (tmp_path / "model.json").exists()


def test_the_record_lists_model_failures(tmp_path):
    # a 20% unit sigma in the low range fails many model samples, which the document must count
    rng = np.random.default_rng(5)
    for sample in (1, 2, 3):
        points = {}
        for range_name, sigma in (("low", 0.2), ("high", 0.001)):
            points[range_name] = ideal_points(range_name)
            points[range_name][1:7] *= rng.normal(1, sigma / np.sqrt(mc.unit_counts(range_name)))
            points[range_name][7] = points[range_name][0] + np.sum(points[range_name][1:7] - points[range_name][0])
        write_sample(tmp_path, "tt", sample, points["low"], points["high"])
    record = mc.run(tmp_path, samples=60)
    low_case = next(case for case in record["cases"] if case["range"] == "low")
    assert low_case["model"]["either_fails"] > 0
    text = monte_carlo_table.render(record, "0123abc")
    assert f"{low_case['model']['either_fails']} of 60 in all" in text


# RECORD

def small_record(folder, samples=40):
    rng = np.random.default_rng(7)
    for sample in (1, 2, 3, 4):
        points = {}
        for range_name in mc.RANGES:
            points[range_name] = ideal_points(range_name)
            points[range_name][1:7] *= rng.normal(1, 0.004 / np.sqrt(mc.unit_counts(range_name)))
            points[range_name][7] = points[range_name][0] + np.sum(points[range_name][1:7] - points[range_name][0])
        write_sample(folder, "tt", sample, points["low"], points["high"])
    return mc.run(folder, samples=samples)


def test_the_record_names_its_commit(tmp_path):
    record = small_record(tmp_path)
    text = monte_carlo_table.render(record, "0123abc")
    assert "were run on commit 0123abc." in text
    text = monte_carlo_table.render(record, "0123abc, with uncommitted changes")
    assert "were run on commit 0123abc, with uncommitted changes." in text


def test_the_systematic_error_stands_beside_its_standard_error(tmp_path):
    record = small_record(tmp_path)
    case = next(case for case in record["cases"] if case["range"] == "low")
    estimate = mc.unit_sigma(mc.read_runs(tmp_path)[("tt", "low")][1], mc.unit_counts("low"))
    bit = int(np.argmax(np.abs(estimate.systematic)))
    assert case["systematic_bit"] == bit
    assert case["systematic_max"] == pytest.approx(abs(estimate.systematic[bit]))
    assert case["systematic_error"] == pytest.approx(estimate.sigma * math.sqrt((1 / 2 ** bit - 1 / 63) / 4))
    cell = (f"| {monte_carlo_table.percent(case['systematic_max'])} (bit {bit}, "
            f"{monte_carlo_table.percent(case['systematic_error'])}) |")
    assert any(line.startswith("| tt | low |") and line.endswith(cell)
               for line in monte_carlo_table.render(record, "0123abc").splitlines())


@pytest.mark.parametrize("commit", [None, "", "HEAD", "0123ab", "0123abc dirty", "0123abc, with changes"])
def test_a_record_without_a_good_commit_is_not_written(tmp_path, capsys, commit):
    source = tmp_path / "model.json"
    source.write_text(json.dumps(small_record(tmp_path / "runs", samples=20)))
    target = tmp_path / "monte_carlo.md"
    arguments = [str(source), str(target)] + ([] if commit is None else ["--commit", commit])
    with pytest.raises(SystemExit) as stop:
        monte_carlo_table.main(arguments)
    assert stop.value.code != 0
    assert "commit" in capsys.readouterr().err
    assert not target.exists()
    with pytest.raises(CommitError, match="commit"):
        monte_carlo_table.render(json.loads(source.read_text()), commit)


def test_a_record_with_a_commit_is_written(tmp_path):
    source = tmp_path / "model.json"
    source.write_text(json.dumps(small_record(tmp_path / "runs", samples=20)))
    target = tmp_path / "monte_carlo.md"
    monte_carlo_table.main([str(source), str(target), "--commit", "0123abc"])
    assert "were run on commit 0123abc." in target.read_text()
