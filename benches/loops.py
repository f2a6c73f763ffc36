import re
from pathlib import Path

import numpy as np

import ibias_tb as tb
import measure
import spice

# Each loop is broken at the gates of the pfet stack that mirrors the loop diode into the
# pair's diode side. A gate draws no current, so driving it at its own operating voltage
# leaves the operating point unchanged. On the drawn core the stack is found in Magic's flat
# extraction by the labelled nets of the core's top cell; on the schematic, in its leaf.
# Each entry: (subcircuit, stack's low net, gate net, where the broken net lands).
BREAKS = {
    "ptat": [("ibias_core", "sp", "kp", "xcore."), ("ibias_ptat", "sense", "kick", "xcore.xptat.")],
    "ctat_lin": [("ibias_core", "sl", "kl", "xcore."), ("ibias_ctat_lin", "sense", "kick", "xcore.xctat_lin.")],
    "ctat_nl": [("ibias_core", "xctat_nl_na", "kn", "xcore."), ("ibias_ctat_nl", "na", "kick", "xcore.xctat_nl.")],
}
BROKEN_NET = "loop_break"
MAX_STACK = 4


def pfets_on(lines, subckt, gate):
    """Line index and (drain, source) of every pfet of subckt whose gate is on net gate."""
    found = {}
    inside = False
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
                and words[2].lower() == gate:
            found[index] = (words[1].lower(), words[3].lower())
    return found


def break_loop(netlist, loop):
    """Move the gates of the pfet stack from the loop's low net up to VDD onto a new net.

    Returns the netlist and the full name of the new net. Magic may swap drain and source, so
    the stack is followed through either terminal, one level at a time.
    """
    lines = netlist.splitlines()
    for subckt, low, gate, prefix in BREAKS[loop]:
        pfets = pfets_on(lines, subckt, gate)
        if not pfets:
            continue
        net, moved = low, []
        for _ in range(MAX_STACK):
            level = [index for index, ends in pfets.items() if net in ends and index not in moved]
            others = {ends[1] if ends[0] == net else ends[0] for index, ends in pfets.items() if index in level}
            if not level or len(others) != 1:
                raise tb.BenchError(f"{loop}: no single pfet stack on {gate} runs from {low} to VDD "
                                    f"in {subckt} ({len(level)} pfets at {net})")
            moved += level
            net = others.pop()
            if net == "vdd":
                break
        else:
            raise tb.BenchError(f"{loop}: the pfet stack on {gate} from {low} does not reach VDD "
                                f"within {MAX_STACK} devices in {subckt}")
        for index in moved:
            words = lines[index].split()
            words[2] = BROKEN_NET
            lines[index] = " ".join(words)
        return "\n".join(lines) + "\n", prefix + BROKEN_NET
    raise tb.BenchError(f"{loop}: the netlist holds no pfet on the loop's gate net in "
                        f"{' or '.join(entry[0] for entry in BREAKS[loop])}")


def loop_ratio(env, loop):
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
    broken, node = break_loop(cells, loop)
    opened = ["* loops: broken at the mirror gate", tb.header(env, env.temp, env.vdd),
              broken, tb.includes(top=False), tb.core(),
              f"Vbreak {node} 0 dc {kick:.9g} ac 1",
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
