import re
from pathlib import Path

import numpy as np

import ibias_tb as tb
import measure
import spice

# Each loop is broken at the gate of the pfet that mirrors the loop diode into the
# pair's diode side. A gate draws no current, so driving it at its own operating
# voltage leaves the operating point unchanged. The mirror is a self-cascode, so the
# break follows its stack from the named drain up to VDD and moves every gate on KICK.
BREAKS = {
    "ptat": ("ibias_ptat", "xptat", "sense"),
    "ctat_lin": ("ibias_ctat_lin", "xctat_lin", "sense"),
    "ctat_nl": ("ibias_ctat_nl", "xctat_nl", "na"),
}
BROKEN_NET = "loop_break"


def break_loop(netlist, subckt, drain):
    """Move the gates of the pfet stack on KICK whose drain is `drain` to a new net."""
    lines = netlist.splitlines()
    inside = False
    pfets = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and words[0][0] in "xX" and len(words) > 5 and "pfet" in words[5].lower() \
                and words[2].lower() == "kick":
            pfets.setdefault(words[1].lower(), []).append(index)

    net, levels = drain, 0
    while net != "vdd":
        stack = pfets.get(net, [])
        sources = {lines[index].split()[3].lower() for index in stack}
        if not stack or len(sources) != 1 or levels == 4:
            raise tb.BenchError(f"{subckt}: no single pfet stack on KICK runs from {drain} to VDD "
                                f"({len(stack)} pfets from KICK to {net})")
        for index in stack:
            words = lines[index].split()
            words[2] = BROKEN_NET
            lines[index] = " ".join(words)
        net, levels = sources.pop(), levels + 1
    return "\n".join(lines) + "\n"


def loop_ratio(env, loop):
    subckt, instance, drain = BREAKS[loop]
    kick_node = f"xcore.{tb.LOOPS[loop]}"
    cells = tb.cells(env, env.temp)
    closed = ["* loops: closed operating point", tb.header(env, env.temp, env.vdd), cells,
              tb.includes(top=False), tb.core(), ".control", "op",
              f"let kick = v({kick_node})", 'echo "kick = $&kick"', tb.loop_lines(),
              ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / f"{loop}_op", "\n".join(closed), name=f"{loop}_op",
                             expect=("kick",))
    tb.check_loops(figures, env.temp, f"{loop} closed")
    kick = tb.figure(figures, "kick")

    data = "ratio.txt"
    opened = ["* loops: broken at the mirror gate", tb.header(env, env.temp, env.vdd),
              break_loop(cells, subckt, drain), tb.includes(top=False), tb.core(),
              f"Vbreak xcore.{instance}.{BROKEN_NET} 0 dc {kick:.9g} ac 1",
              ".control", "op", f"let kick_open = v({kick_node})", 'echo "kick_open = $&kick_open"',
              "ac dec 10 1 1g", f"let ratio = v({kick_node})",
              f"wrdata {data} real(ratio) imag(ratio)", "let points = length(ratio)", 'echo "points = $&points"', ".endc", ".end"]
    folder = Path(env.folder) / f"{loop}_open"
    figures = spice.run_deck(folder, "\n".join(opened), name=f"{loop}_open", expect=("kick_open", "points"))
    if abs(tb.figure(figures, "kick_open") - kick) > 2e-3:
        raise tb.BenchError(f"{loop}: breaking the loop moved KICK from {kick:.4f} V to "
                            f"{tb.figure(figures, 'kick_open'):.4f} V")
    table = np.loadtxt(folder / data, ndmin=2)
    if table.ndim != 2 or table.shape[1] < 4:
        raise tb.BenchError(f"{loop}: {folder / data} is garbled")
    return measure.loop_margin_db(table[:, 0], table[:, 1] + 1j * table[:, 3])


def run(env):
    for loop in BREAKS:
        margin = loop_ratio(env, loop)
        print(f"note: loop {loop}: peak positive return ratio {10 ** (-margin / 20):.3f}")
        print(f"margin_db = {margin:.6g}")


if __name__ == "__main__":
    tb.main(run)
