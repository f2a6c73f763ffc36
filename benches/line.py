import ibias_tb as tb
import measure

TEMPS = (-40.0, 27.0, 105.0)
SUPPLIES = (1.62, 1.8, 1.98)
SINKS = (0.5, 0.9, 1.6)


def run(env):
    trim = tb.trim(env)
    worst = {"low": [], "high": []}
    points = [(high, 63, volts) for high in (False, True) for volts in SINKS]
    for temp in TEMPS:
        grid = {"low": {}, "high": {}}
        by_supply = tb.top_grid(env, [(temp, vdd) for vdd in SUPPLIES], trim, points, label=f"line_{temp:g}")
        for vdd, currents in zip(SUPPLIES, by_supply):
            for (high, _, volts), current in zip(points, currents):
                grid["high" if high else "low"][(vdd, volts)] = current
        for name in ("low", "high"):
            reference = (1.8, tb.SINK_VOLTS)
            tb.check_alive(grid[name][reference], tb.FULL_SCALE[name], f"line {name} range at {temp:g} C")
            spread = measure.spread_pct(grid[name], reference)
            worst[name].append(spread)
            print(f"note: {temp:g} C, {name} range: {spread:.4f}% over the sink and supply grid")

    print(f"trim_code = {trim}")
    for spread in worst["low"]:
        print(f"dfs_low_pct = {spread:.6g}")
    for spread in worst["high"]:
        print(f"dfs_high_pct = {spread:.6g}")


if __name__ == "__main__":
    tb.main(run)
