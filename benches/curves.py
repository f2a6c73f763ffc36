from pathlib import Path

import numpy as np

import ibias_tb as tb
import lin_post
import measure
import settle
import spice

TEMPS = [-40.0 + 10.0 * k for k in range(15)] + [105.0]
SUPPLIES = (1.62, 1.8, 1.98)
SINKS = (0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.9, 1.2, 1.6, 1.8)
BIT_CODES = (0, 1, 2, 4, 8, 16, 32, 63)  # every bit off, each bit alone, every bit on
NOISE_SWEEP = "dec 10 1k 10meg"
NOISE_SPOT = 1e5
POWER_UP_PROBES = ("v(vdd)", *(f"vrep_{loop}#branch" for loop in tb.LOOPS))
SHORTEST = 10  # fewest rows of a simulator table

TABLES = {
    "iref": ("iref_vs_temperature.csv", ("temp_c", "iref_ua")),
    "sink": ("full_scale_vs_sink.csv", ("sink_v", "fs_low_ua", "fs_high_ua")),
    "supply": ("full_scale_vs_supply.csv", ("vdd_v", "fs_low_ua", "fs_high_ua")),
    "bits": ("bit_currents.csv", ("step", "low_ua", "high_ua")),
    "noise": ("noise_spectrum.csv", ("frequency_hz", "noise_pa_rthz")),
    "power_up": ("power_up.csv", ("time_us", "vdd_v", "iout_ua", *(f"loop_{loop}_ua" for loop in tb.LOOPS))),
}
CONDITIONS = ("conditions.txt", {"corner": str, "process": str, "resistors": str, "temp_c": float,
                                 "vdd_v": float, "trim_code": int})


class TableError(tb.BenchError):
    pass


# WRITING TABLES

def write_table(folder, table, rows):
    """One table as CSV under its header line, refusing a NaN or a short row."""
    name, columns = TABLES[table]
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(columns) or len(rows) == 0:
        raise TableError(f"{name}: {rows.shape} values do not fill the columns {', '.join(columns)}")
    if not np.all(np.isfinite(rows)):
        raise TableError(f"{name}: a value is NaN or infinite")
    lines = [",".join(columns)] + [",".join(f"{value:.10g}" for value in row) for row in rows]
    (Path(folder) / name).write_text("\n".join(lines) + "\n")
    return len(rows)


def write_conditions(folder, values):
    name, keys = CONDITIONS
    if set(values) != set(keys):
        raise TableError(f"{name}: conditions {', '.join(sorted(values))} are not {', '.join(keys)}")
    (Path(folder) / name).write_text("".join(f"{key} = {values[key]}\n" for key in keys))


def simulator_table(path, columns):
    """A wrdata file as rows of numbers, refusing a missing, short or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path} is garbled: {error}") from None
    if table.shape[1] != columns or len(table) < SHORTEST or not np.all(np.isfinite(table)):
        raise TableError(f"{path} holds {table.shape} values, not {columns} finite columns of "
                         f"{SHORTEST} rows or more")
    return table


# READING TABLES

def read_table(folder, table):
    """One table as {column: array}, refusing a missing, short or garbled file."""
    name, columns = TABLES[table]
    path = Path(folder) / name
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or [word.strip() for word in lines[0].split(",")] != list(columns):
        raise TableError(f"{path} does not start with the columns {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split(",")]
        except ValueError:
            row = []
        if len(row) != len(columns) or not np.all(np.isfinite(row)):
            raise TableError(f"{path}, line {number}: {line!r} is not {len(columns)} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise TableError(f"{path} holds {len(rows)} rows, too few for a curve")
    return dict(zip(columns, np.array(rows).T))


def read_conditions(folder):
    name, keys = CONDITIONS
    path = Path(folder) / name
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        key, value = key.strip(), value.strip()
        if key not in keys or not value or key in found:
            raise TableError(f"{path}: line {line!r} is not one of {', '.join(keys)} = value, each once")
        try:
            found[key] = keys[key](value)
        except ValueError:
            raise TableError(f"{path}: {key} = {value!r} is not a {keys[key].__name__}") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    return found


def rising(values, label):
    if not np.all(np.diff(values) > 0):
        raise TableError(f"{label} does not rise strictly")


def read_run(folder):
    """The conditions and every table of one corner's run, each checked for its shape."""
    conditions = read_conditions(folder)
    tables = {table: read_table(folder, table) for table in TABLES}
    corner = conditions["corner"]
    rising(tables["iref"]["temp_c"], f"{corner}: temperature")
    rising(tables["sink"]["sink_v"], f"{corner}: sink voltage")
    rising(tables["noise"]["frequency_hz"], f"{corner}: frequency")
    rising(tables["power_up"]["time_us"], f"{corner}: time")
    if not np.array_equal(tables["supply"]["vdd_v"], SUPPLIES):
        raise TableError(f"{corner}: {TABLES['supply'][0]} does not hold the supplies {SUPPLIES}")
    if not np.array_equal(tables["bits"]["step"], np.arange(len(BIT_CODES))):
        raise TableError(f"{corner}: {TABLES['bits'][0]} does not hold steps 0 to {len(BIT_CODES) - 1} in order")
    if np.count_nonzero(np.isclose(tables["sink"]["sink_v"], tb.SINK_VOLTS)) != 1:
        raise TableError(f"{corner}: the sink sweep has no single point at {tb.SINK_VOLTS:g} V")
    if np.count_nonzero(np.isclose(tables["noise"]["frequency_hz"], NOISE_SPOT, rtol=1e-6)) != 1:
        raise TableError(f"{corner}: the noise spectrum has no single point at {NOISE_SPOT:g} Hz")
    return conditions, tables


def code_currents(points):
    """All 64 codes of one range from its bit points, held to the sum check of the lin bench."""
    built = measure.superpose(points, lin_post.BITS)
    if abs(built.check_lsb) > lin_post.CHECK_LSB:
        raise TableError(f"the all-on point differs from the sum of its bits by {built.check_lsb:.4g} LSB "
                         f"(limit {lin_post.CHECK_LSB:g})")
    return built.currents


# CURVES

def iref_curve(env, trim):
    currents = tb.core_points(env, TEMPS, env.vdd, trim)
    tb.check_alive(np.interp(tb.TRIM_TEMP, TEMPS, currents), tb.IREF_TARGET, "IREF at 27 C")
    rows = [(temp, current * 1e6) for temp, current in zip(TEMPS, currents)]
    print(f"iref_points = {write_table(env.folder, 'iref', rows)}")
    print(f"iref_tc_ppm = {measure.box_tc_ppm(TEMPS, currents):.6g}")


def operating_points(env, vdd, trim, points, label):
    """Output current at each (high range, code, IOUT volts) point, printed to ten digits.

    This is tb.top_points with print in place of echo, because echo keeps six digits, which is
    as coarse as the systematic DNL of the nominal circuit.
    """
    lines = [f"* operating points at {env.temp:g} C and {vdd:g} V", tb.header(env, env.temp, vdd),
             tb.cells(env, env.temp), tb.includes(), tb.top(trim=trim), ".control", "set numdgt=10"]
    for high, code, volts in points:
        lines.append(f"alter vrng dc = {vdd if high else 0:g}")
        lines += [f"alter {source} dc = {vdd if (code >> (5 - k)) & 1 else 0:g}"
                  for k, source in enumerate(tb.CODE_SOURCES)]
        lines += [f"alter vsink dc = {volts:g}", "op", f"let point = {tb.iout_expression()}", "print point"]
    lines += [tb.loop_lines(), ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / label, "\n".join(lines), name=label, expect=("point",))
    currents = figures["point"]
    if len(currents) != len(points):
        raise tb.BenchError(f"{label}: {len(currents)} operating points printed, {len(points)} expected")
    tb.check_loops(figures, env.temp, label)
    return currents


def dac_curves(env, trim):
    """Both full scales over the sink voltage, and the bit points, at the corner's own supply."""
    sink_points = [(high, 63, volts) for high in (False, True) for volts in SINKS]
    bit_points = [(high, code, tb.SINK_VOLTS) for high in (False, True) for code in BIT_CODES]
    points = list(dict.fromkeys(sink_points + bit_points))
    found = dict(zip(points, operating_points(env, env.vdd, trim, points, "dac")))
    for name, high in (("low", False), ("high", True)):
        tb.check_alive(found[(high, 63, tb.SINK_VOLTS)], tb.FULL_SCALE[name], f"{name} range full scale")

    rows = [(volts, found[(False, 63, volts)] * 1e6, found[(True, 63, volts)] * 1e6) for volts in SINKS]
    print(f"sink_points = {write_table(env.folder, 'sink', rows)}")
    bits = {name: [found[(high, code, tb.SINK_VOLTS)] for code in BIT_CODES]
            for name, high in (("low", False), ("high", True))}
    for name, points in bits.items():
        result = measure.dnl_inl(code_currents(points))
        print(f"dnl_{name}_lsb = {result.dnl_max:.6g}")
        print(f"inl_{name}_lsb = {result.inl_max:.6g}")
    rows = [(step, low * 1e6, high * 1e6) for step, (low, high) in enumerate(zip(bits["low"], bits["high"]))]
    print(f"bit_points = {write_table(env.folder, 'bits', rows)}")
    return found[(False, 63, tb.SINK_VOLTS)], found[(True, 63, tb.SINK_VOLTS)]


def supply_curve(env, trim, own):
    """Both full scales at the nominal sink for each supply, the corner's own taken from dac_curves."""
    rows = []
    for vdd in SUPPLIES:
        if abs(vdd - env.vdd) < 1e-9:
            low, high = own
        else:
            points = [(False, 63, tb.SINK_VOLTS), (True, 63, tb.SINK_VOLTS)]
            low, high = operating_points(env, vdd, trim, points, f"supply_{vdd:g}")
            tb.check_alive(low, tb.FULL_SCALE["low"], f"low range at {vdd:g} V")
            tb.check_alive(high, tb.FULL_SCALE["high"], f"high range at {vdd:g} V")
        rows.append((vdd, low * 1e6, high * 1e6))
    print(f"supply_points = {write_table(env.folder, 'supply', rows)}")


def noise_curve(env, trim):
    """Output noise density of the high range at code 63, with the res_xhigh_po body noise."""
    label = "noise_spectrum"
    lines = ["* output current noise spectrum, high range code 63",
             tb.header(env, env.temp, env.vdd, klu=False), tb.cells(env, env.temp, noise=True), tb.includes(),
             tb.top(trim=trim),
             "* the sunk current as a voltage, through a noiseless transresistance of 1 ohm",
             "Hsense sense 0 vsink 1",
             "* .noise wants an input source with an AC value; this one drives nothing of the IP",
             "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1meg",
             ".control", "op", f"let iout = {tb.iout_expression()}", 'echo "iout = $&iout"', tb.loop_lines(),
             f"noise v(sense) vnoise_in {NOISE_SWEEP}", "setplot noise1", "set wr_singlescale",
             "wrdata spectrum.txt onoise_spectrum", ".endc", ".end"]
    folder = Path(env.folder) / label
    figures = spice.run_deck(folder, "\n".join(lines), name=label, expect=("iout",))
    tb.check_loops(figures, env.temp, label)
    tb.check_alive(tb.figure(figures, "iout"), tb.FULL_SCALE["high"], label)
    rows = simulator_table(folder / "spectrum.txt", 2) * (1.0, 1e12)
    spot = np.isclose(rows[:, 0], NOISE_SPOT, rtol=1e-6)
    if np.count_nonzero(spot) != 1:
        raise TableError(f"{label}: the sweep has no single point at {NOISE_SPOT:g} Hz")
    print(f"noise_points = {write_table(env.folder, 'noise', rows)}")
    print(f"in_100k_pa = {rows[spot, 1][0]:.6g}")


def power_up_curve(env, trim):
    """IOUT, VDD and the loop replicas over the settle bench's supply ramp, high range code 63."""
    label = "power_up"
    lines = ["* power-up, high range code 63", tb.header(env, env.temp, env.vdd, dc=False),
             tb.cells(env, env.temp), tb.includes(), tb.top(code=63, high_range=True, trim=trim, ramp=settle.RAMP), tb.TRANSIENT_OPTIONS,
             ".control", " ".join(["save vsink#branch", *POWER_UP_PROBES]),
             f"tran 0.2u {settle.RAMP_WINDOW:.9g} 0 1u", "let iout = -vsink#branch", "set wr_singlescale",
             " ".join(["wrdata wave.txt iout", *POWER_UP_PROBES]), ".endc", ".end"]
    folder = Path(env.folder) / label
    spice.run_deck(folder, "\n".join(lines), name=label)
    time, iout, vdd, *loops = simulator_table(folder / "wave.txt", 3 + len(tb.LOOPS)).T
    tb.check_alive(iout[-1], tb.FULL_SCALE["high"], f"{label}, IOUT at the end")
    tb.check_loops({f"loop_{loop}_ua": [current[-1] * 1e6] for loop, current in zip(tb.LOOPS, loops)},
                   env.temp, f"{label}, loops at the end")
    seconds = measure.settling_time(time, iout, 0.0, tol=0.01, target=tb.FULL_SCALE["high"])
    rows = np.column_stack([time * 1e6, vdd, iout * 1e6, *(current * 1e6 for current in loops)])
    print(f"power_up_points = {write_table(env.folder, 'power_up', rows)}")
    print(f"t_ramp_us = {seconds * 1e6:.6g}")


def run(env):
    if env.seed is not None:
        raise tb.BenchError("the curves are drawn from the nominal circuit; run with --samples 0")
    if not any(abs(vdd - env.vdd) < 1e-9 for vdd in SUPPLIES):
        raise tb.BenchError(f"the corner's supply {env.vdd:g} V is not one of {SUPPLIES}")
    resistors = tb.RES_CORNER.search(Path(env.header).read_text()).group(1)
    trim = tb.trim(env)
    print(f"trim_code = {trim}")
    write_conditions(env.folder, {"corner": env.corner, "process": env.process, "resistors": resistors,
                                  "temp_c": f"{env.temp:g}", "vdd_v": f"{env.vdd:g}", "trim_code": trim})
    iref_curve(env, trim)
    supply_curve(env, trim, dac_curves(env, trim))
    noise_curve(env, trim)
    power_up_curve(env, trim)
    read_run(env.folder)


if __name__ == "__main__":
    tb.main(run)
