import pytest

import ibias_tb as tb
import loops

FLAT = """\
.subckt ibias_core VDD VSS IREF T4 T3 T2 T1 T0
X0 mid KP SP VDD sky130_fd_pr__pfet_01v8 w=4 l=4
X1 VDD KP mid VDD sky130_fd_pr__pfet_01v8 w=4 l=4
X2 ISUM KP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
X3 SP SP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
.ends
"""


def test_a_swapped_self_cascode_stack_is_broken_whole():
    netlist, node = loops.break_loop(FLAT, "ptat")
    assert node == "xcore.loop_break"
    lines = netlist.splitlines()
    assert lines[1].split()[2] == "loop_break"
    assert lines[2].split()[2] == "loop_break"
    assert lines[3].split()[2] == "KP"


def test_the_leaf_is_used_when_the_core_is_not_flat():
    leaf = FLAT.replace("ibias_core VDD VSS IREF T4 T3 T2 T1 T0", "ibias_ptat VDD VSS ISUM KICK SENSE") \
               .replace("KP", "KICK").replace("SP", "SENSE")
    netlist, node = loops.break_loop(leaf, "ptat")
    assert node == "xcore.xptat.loop_break"
    assert netlist.count("loop_break") == 2


@pytest.mark.parametrize("text", [
    FLAT.replace("X0 mid KP SP", "X0 mid KP other"),
    FLAT.replace("X1 VDD KP mid", "X1 VDD KP mid\nX5 out KP mid"),
    FLAT.replace("KP", "KX"),
])
def test_a_missing_or_branching_stack_fails(text):
    with pytest.raises(tb.BenchError):
        loops.break_loop(text, "ptat")
