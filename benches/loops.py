from pathlib import Path
from typing import NamedTuple

import numpy as np

import ibias_tb as tb
import measure
import spice

# Each loop is broken at the gates of the pfet stack that mirrors the loop diode into the
# pair's diode side. A gate draws no current, so driving it at its own operating voltage
# leaves the operating point unchanged. On the drawn core the stack is found in Magic's flat
# extraction by the labelled nets of the core's top cell; on the schematic, in its leaf.
# The PTAT output follower is broken the same way, at the stack from s3 to VDD whose gates
# are on F. Its copy into ISUM and the gate capacitors on F stay on F.
# Each entry: (subcircuit, stack's low net, gate net, where the broken net lands, the gate net
# as the top level names it). A port of a leaf has no name of its own inside the instance.
BREAKS = {
    "ptat": [("ibias_core", "sp", "kp", "xcore.", "xcore.kp"),
             ("ibias_ptat", "sense", "kick", "xcore.xptat.", "xcore.kp")],
    "ctat_lin": [("ibias_core", "sl", "kl", "xcore.", "xcore.kl"),
                 ("ibias_ctat_lin", "sense", "kick", "xcore.xctat_lin.", "xcore.kl")],
    "ctat_nl": [("ibias_core", "xctat_nl_na", "kn", "xcore.", "xcore.kn"),
                ("ibias_ctat_nl", "na", "kick", "xcore.xctat_nl.", "xcore.kn")],
    "follower": [("ibias_core", "xptat_s3", "xptat_f", "xcore.", "xcore.xptat_f"),
                 ("ibias_ptat", "s3", "f", "xcore.xptat.", "xcore.xptat.f")],
}
BROKEN_NET = "loop_break"
MAX_STACK = 4

# The gate's operating voltage is printed and driven with 12 digits, because the 6 that echo
# prints moved F by 2.2 mV when the follower was still broken at DC.
GATE_TOLERANCE = 2e-3


class Break(NamedTuple):
    netlist: str
    node: str  # the new net that drives the moved gates
    gate: str  # the loop's own gate net, which keeps every other device on it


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

    Magic may swap drain and source, so the stack is followed through either terminal, one
    level at a time.
    """
    lines = netlist.splitlines()
    for subckt, low, gate, prefix, seen in BREAKS[loop]:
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
        return Break("\n".join(lines) + "\n", prefix + BROKEN_NET, seen)
    raise tb.BenchError(f"{loop}: the netlist holds no pfet on the loop's gate net in "
                        f"{' or '.join(entry[0] for entry in BREAKS[loop])}")


def return_ratio(env, loop, sign=1, inductive=False):
    """Frequencies and return ratio sign * v(gate) with 1 V AC on the broken gates.

    A loop of high DC gain is broken for AC only: an inductor of 1e15 H keeps the gates on
    their net at DC, and 1 V AC reaches them through 1e15 F. A DC source at the closed-loop
    voltage would leave the gain times the solver's tolerance on the open node.
    """
    cells = tb.cells(env, env.temp)
    broken = break_loop(cells, loop)
    closed = ["* loops: closed operating point", tb.header(env, env.temp, env.vdd), cells,
              tb.includes(top=False), tb.core(), ".control", "set numdgt=12", "op",
              f"let gate = v({broken.gate})", "print gate", tb.loop_lines(),
              ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / f"{loop}_op", "\n".join(closed), name=f"{loop}_op",
                             expect=("gate",))
    tb.check_loops(figures, env.temp, f"{loop} closed")
    gate = tb.figure(figures, "gate")

    data = "ratio.txt"
    if inductive:
        drive = [f"Lbreak {broken.gate} {broken.node} 1e15", f"Cbreak {broken.node} break_ac 1e15",
                 "Vbreak break_ac 0 dc 0 ac 1"]
    else:
        drive = [f"Vbreak {broken.node} 0 dc {gate:.12g} ac 1"]
    opened = ["* loops: broken at the stack's gates", tb.header(env, env.temp, env.vdd),
              broken.netlist, tb.includes(top=False), tb.core(),
              *drive,
              ".control", "set numdgt=12", "op", f"let gate_open = v({broken.gate})", "print gate_open",
              "ac dec 10 1 1g", f"let ratio = v({broken.gate}) / v({broken.node})",
              f"wrdata {data} real(ratio) imag(ratio)", "let points = length(ratio)", 'echo "points = $&points"',
              ".endc", ".end"]
    folder = Path(env.folder) / f"{loop}_open"
    figures = spice.run_deck(folder, "\n".join(opened), name=f"{loop}_open", expect=("gate_open", "points"))
    moved = tb.figure(figures, "gate_open") - gate
    if not abs(moved) <= GATE_TOLERANCE:
        raise tb.BenchError(f"{loop}: breaking the loop moved {broken.gate} from {gate:.4f} V "
                            f"to {gate + moved:.4f} V")
    path = folder / data
    if not path.is_file():
        raise tb.BenchError(f"{loop}: {path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise tb.BenchError(f"{loop}: {path} is garbled: {error}") from None
    if table.ndim != 2 or table.shape[1] < 4 or len(table) != int(tb.figure(figures, "points")):
        raise tb.BenchError(f"{loop}: {path} is garbled")
    return table[:, 0], sign * (table[:, 1] + 1j * table[:, 3])


def run(env):
    for loop in tb.LOOPS:
        margin = measure.loop_margin_db(*return_ratio(env, loop))
        print(f"note: loop {loop}: peak positive return ratio {10 ** (-margin / 20):.3f}")
        print(f"margin_db = {margin:.6g}")

    # F falls as the broken gates rise, so T = -v(F)
    follower = measure.phase_margin(*return_ratio(env, "follower", sign=-1, inductive=True))
    print(f"note: follower: |T| crosses 1 at {follower.crossing_hz / 1e3:.4g} kHz")
    print(f"follower_margin_deg = {follower.degrees:.6g}")


if __name__ == "__main__":
    tb.main(run)
