import argparse
import json
import math
import re
import sys
import time
import tomllib
import zlib
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells"))

import lin_post  # noqa: E402
import measure  # noqa: E402
from generate_ibias_dac import BITS, HIGH_RATIO  # noqa: E402
from measure import MeasureError  # noqa: E402

LIMITS_FILE = ROOT / "signoff" / "ibias.limits.toml"
RANGES = ("low", "high")
RUN = re.compile(r"^(\w+)_sample_(\d+)$")

SEED = 2024
SAMPLES = 10_000
QUANTILE = 0.999
CONFIDENCE_Z = 1.959964  # two-sided 95%


# UNIT COUNTS

def unit_counts(range_name):
    """Units that bit k carries: 2^k in the low range, (1 + 7) * 2^k in the high range."""
    weights = 2 ** np.arange(BITS)
    if range_name == "low":
        return weights
    if range_name == "high":
        return (1 + HIGH_RATIO) * weights
    raise MeasureError(f"range must be low or high, not {range_name!r}")


# TRANSISTOR SAMPLES

def bit_currents(points):
    """Each bit alone less the all-off point, one row per sample."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != BITS + 2:
        raise MeasureError(f"bit points must be a table of {BITS + 2} columns, not of shape {points.shape}")
    if not np.all(np.isfinite(points)):
        raise MeasureError("bit points hold a NaN or an infinite value")
    bits = points[:, 1:BITS + 1] - points[:, [0]]
    if not np.all(bits > 0):
        raise MeasureError("a bit carries no current or a negative one; the DAC looks dead")
    return bits


def read_runs(folder):
    """{(corner, range): (sample numbers, points)} from signoff's lin runs under folder."""
    runs = sorted(Path(folder).glob("spec/lin/*_sample_*"))
    found = {}
    for path in runs:
        match = RUN.match(path.name)
        if not match:
            continue
        corner, sample = match.group(1), int(match.group(2))
        for range_name in RANGES:
            source = path / f"lin_{range_name}.txt"
            try:
                points = lin_post.read(source)
            except MeasureError:
                raise
            except ValueError as error:
                raise MeasureError(f"{source} is garbled: {error}") from None
            found.setdefault((corner, range_name), []).append((sample, points))
    if not found:
        raise MeasureError(f"no lin mismatch samples under {folder}/spec/lin")
    table = {}
    for key, entries in found.items():
        entries.sort(key=lambda entry: entry[0])
        if len(entries) < 2:
            raise MeasureError(f"{key[0]}, {key[1]} range: a sigma needs at least 2 samples, got {len(entries)}")
        table[key] = ([sample for sample, _ in entries], np.array([points for _, points in entries]))
    return table


class SigmaEstimate(NamedTuple):
    sigma: float
    low: float
    high: float
    dof: int
    systematic: np.ndarray  # each bit's mean per-unit error, beside the mismatch
    systematic_error: np.ndarray  # standard error of each bit's systematic error
    bit_ratio: np.ndarray  # each bit's residual variance over what the n_k law predicts


def chi_square_quantile(z, dof):
    """Wilson-Hilferty approximation at the normal quantile z, within 0.01% near 100 degrees of freedom."""
    spread = 2 / (9 * dof)
    return dof * (1 - spread + z * math.sqrt(spread)) ** 3


def unit_sigma(points, counts):
    """Relative sigma of one unit from the bit currents of several mismatch samples.

    The per-unit current of bit k in sample s is modelled as
        ln(I_sk / n_k) = g_s + m_k + e_sk,  var(e_sk) = sigma^2 / n_k,
    where g_s is the sample's own scale (reference and bias mismatch move every bit together)
    and m_k the bit's systematic error. With the weights n_k the least-squares fit is
        g_s = sum_k n_k y_sk / N,  m_k = mean_s (y_sk - g_s),
    and the weighted residual sum over (S - 1)(K - 1) degrees of freedom estimates sigma^2.
    Bit k's own share of that sum has the expectation (S - 1)(1 - n_k / N) sigma^2, and m_k
    has a standard error of sigma sqrt((1 / n_k - 1 / N) / S).
    """
    counts = np.asarray(counts, dtype=float)
    bits = bit_currents(points)
    samples, width = bits.shape
    if len(counts) != width:
        raise MeasureError(f"{len(counts)} unit counts for {width} bits")
    if samples < 2:
        raise MeasureError(f"a sigma needs at least 2 samples, got {samples}")

    per_unit = np.log(bits / counts)
    scale = per_unit @ counts / counts.sum()
    systematic = np.mean(per_unit - scale[:, None], axis=0)
    residual = per_unit - scale[:, None] - systematic

    dof = (samples - 1) * (width - 1)
    share = np.sum(counts * residual ** 2, axis=0)
    sigma = math.sqrt(share.sum() / dof)
    # every sample a scaled copy of the first still leaves about 1e-16 of rounding
    if not sigma > 1e-9:
        raise MeasureError("the bits do not vary between samples; the runs hold no mismatch")
    low = sigma * math.sqrt(dof / chi_square_quantile(CONFIDENCE_Z, dof))
    high = sigma * math.sqrt(dof / chi_square_quantile(-CONFIDENCE_Z, dof))
    bit_ratio = share / ((samples - 1) * (1 - counts / counts.sum()) * sigma ** 2)
    systematic_error = sigma * np.sqrt((1 / counts - 1 / counts.sum()) / samples)
    return SigmaEstimate(sigma, low, high, dof, systematic, systematic_error, bit_ratio)


def worst_linearity(points):
    """Worst |DNL| and |INL| over the samples, as lin_post reads each one, with their row indices."""
    results = [measure.dnl_inl(measure.superpose(row, BITS).currents) for row in points]
    dnl = [result.dnl_max for result in results]
    inl = [result.inl_max for result in results]
    return max(dnl), int(np.argmax(dnl)), max(inl), int(np.argmax(inl))


# MODEL

def draw_bits(rng, counts, sigma, samples):
    """Bit currents in units: bit k is the sum of its own n_k draws of N(1, sigma)."""
    counts = np.asarray(counts)
    units = rng.normal(1.0, sigma, size=(samples, int(counts.sum())))
    first = np.cumsum(counts) - counts
    return np.add.reduceat(units, first, axis=1)


def linearity(bits):
    """Largest |DNL| and |INL| of each sample, every code built from its bits."""
    bits = np.asarray(bits, dtype=float)
    dnl = np.empty(len(bits))
    inl = np.empty(len(bits))
    for index, row in enumerate(bits):
        points = np.concatenate(([0.0], row, [row.sum()]))
        result = measure.dnl_inl(measure.superpose(points, BITS).currents)
        dnl[index], inl[index] = result.dnl_max, result.inl_max
    return dnl, inl


def quantile_interval(values, probability=QUANTILE):
    """The quantile and its 95% interval from the binomial spread of its rank."""
    ordered = np.sort(values)
    count = len(ordered)
    rank = probability * count  # counted from 1
    half = CONFIDENCE_Z * math.sqrt(count * probability * (1 - probability))
    low = ordered[max(math.floor(rank - half) - 1, 0)]
    high = ordered[min(math.ceil(rank + half) - 1, count - 1)]
    return float(np.quantile(values, probability)), float(low), float(high)


def worst_of_groups(values, group):
    """Median and 5% to 95% range of the worst in each group of group samples."""
    usable = len(values) // group * group
    if usable == 0:
        raise MeasureError(f"fewer than {group} model samples")
    worst = np.max(np.reshape(values[:usable], (-1, group)), axis=1)
    return [float(value) for value in np.quantile(worst, [0.5, 0.05, 0.95])]


def summarize(dnl, inl, limits, group):
    dnl_fails = int(np.sum(dnl > limits["dnl"]))
    inl_fails = int(np.sum(inl > limits["inl"]))
    either = int(np.sum((dnl > limits["dnl"]) | (inl > limits["inl"])))
    return {
        "samples": len(dnl),
        "dnl_fails": dnl_fails,
        "inl_fails": inl_fails,
        "either_fails": either,
        "dnl_yield": 1 - dnl_fails / len(dnl),
        "inl_yield": 1 - inl_fails / len(dnl),
        "yield": 1 - either / len(dnl),
        "dnl_quantile": quantile_interval(dnl),
        "inl_quantile": quantile_interval(inl),
        "dnl_worst_of_group": worst_of_groups(dnl, group),
        "inl_worst_of_group": worst_of_groups(inl, group),
    }


def read_limits(path=LIMITS_FILE):
    """DNL and INL limits per range from the locked specification."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    try:
        return {range_name: {figure: float(rows[f"{figure}_{range_name}"]["max"]) for figure in ("dnl", "inl")}
                for range_name in RANGES}
    except KeyError as error:
        raise MeasureError(f"{path} has no row or limit {error}") from None


def run(folder, samples=SAMPLES, seed=SEED):
    start = time.process_time()
    limits = read_limits()
    table = read_runs(folder)
    corners = sorted({corner for corner, _ in table})
    cases = []
    for corner in corners:
        for range_name in RANGES:
            if (corner, range_name) not in table:
                raise MeasureError(f"{corner}: no {range_name}-range bit currents")
            numbers, points = table[(corner, range_name)]
            counts = unit_counts(range_name)
            estimate = unit_sigma(points, counts)
            dnl_worst, dnl_row, inl_worst, inl_row = worst_linearity(points)
            largest = int(np.argmax(np.abs(estimate.systematic)))

            # each case draws from its own stream, so a corner's figures do not hang on the others
            rng = np.random.default_rng((seed, zlib.crc32(f"{corner}/{range_name}".encode())))
            dnl, inl = linearity(draw_bits(rng, counts, estimate.sigma, samples))
            upper_dnl, upper_inl = linearity(draw_bits(rng, counts, estimate.high, samples))

            cases.append({
                "corner": corner,
                "range": range_name,
                "transistor_samples": numbers,
                "sigma": estimate.sigma,
                "sigma_interval": [estimate.low, estimate.high],
                "dof": estimate.dof,
                "systematic_max": float(abs(estimate.systematic[largest])),
                "systematic_bit": largest,
                "systematic_error": float(estimate.systematic_error[largest]),
                "bit_ratio": [float(value) for value in estimate.bit_ratio],
                "bit_ratio_interval": [chi_square_quantile(-CONFIDENCE_Z, len(numbers) - 1) / (len(numbers) - 1),
                                       chi_square_quantile(CONFIDENCE_Z, len(numbers) - 1) / (len(numbers) - 1)],
                "transistor_dnl_worst": dnl_worst,
                "transistor_dnl_sample": numbers[dnl_row],
                "transistor_inl_worst": inl_worst,
                "transistor_inl_sample": numbers[inl_row],
                "limits": limits[range_name],
                "model": summarize(dnl, inl, limits[range_name], len(numbers)),
                "model_upper_sigma": summarize(upper_dnl, upper_inl, limits[range_name], len(numbers)),
            })
    return {
        "run_folder": str(folder),
        "seed": seed,
        "samples": samples,
        "cases": cases,
        "cpu_seconds": time.process_time() - start,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="DAC linearity over unit mismatch, sigma from transistor samples")
    parser.add_argument("folder", help="the --out folder of the lin mismatch runs")
    parser.add_argument("--out", required=True, help="JSON record of the model run")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        record = run(Path(args.folder), args.samples)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    for case in record["cases"]:
        model = case["model"]
        print(f"{case['corner']} {case['range']}: sigma {100 * case['sigma']:.3f}%, "
              f"yield {100 * model['yield']:.2f}%, 99.9% |DNL| {model['dnl_quantile'][0]:.4f}, "
              f"|INL| {model['inl_quantile'][0]:.4f} LSB")
    print(f"cpu_seconds = {record['cpu_seconds']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
