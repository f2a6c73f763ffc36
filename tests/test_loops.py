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
    broken = loops.break_loop(FLAT, "ptat")
    assert broken.node == "xcore.loop_break"
    assert broken.gate == "xcore.kp"
    lines = broken.netlist.splitlines()
    assert lines[1].split()[2] == "loop_break"
    assert lines[2].split()[2] == "loop_break"
    assert lines[3].split()[2] == "KP"


def test_the_leaf_is_used_when_the_core_is_not_flat():
    leaf = FLAT.replace("ibias_core VDD VSS IREF T4 T3 T2 T1 T0", "ibias_ptat VDD VSS ISUM KICK SENSE") \
               .replace("KP", "KICK").replace("SP", "SENSE")
    broken = loops.break_loop(leaf, "ptat")
    assert broken.node == "xcore.xptat.loop_break"
    assert broken.gate == "xcore.kp"
    assert broken.netlist.count("loop_break") == 2


@pytest.mark.parametrize("text", [
    FLAT.replace("X0 mid KP SP", "X0 mid KP other"),
    FLAT.replace("X1 VDD KP mid", "X1 VDD KP mid\nX5 out KP mid"),
    FLAT.replace("KP", "KX"),
])
def test_a_missing_or_branching_stack_fails(text):
    with pytest.raises(tb.BenchError):
        loops.break_loop(text, "ptat")


# PTAT OUTPUT FOLLOWER

def gates(netlist):
    return {line.split()[0]: line.split()[2] for line in netlist.splitlines() if line.startswith("X")}


def test_the_follower_stack_leaves_its_copy_and_capacitors_on_f(cases):
    broken = loops.break_loop((cases / "follower_flat.spice").read_text(), "follower")
    assert broken.node == "xcore.loop_break"
    assert broken.gate == "xcore.xptat_f"
    moved = {name for name, gate in gates(broken.netlist).items() if gate == "loop_break"}
    assert moved == {"X2", "X3"}
    assert all(gates(broken.netlist)[name] == "xptat_f" for name in ("X4", "X5", "X6", "X7"))


LEAF = """\
.subckt ibias_ptat VDD VSS ISUM KICK SENSE
XMCF s3 F xf VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1
+ ps=17 nrd=0.03 mult=1 m=1
XMF xf F VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=8 nf=1
+ ps=17 nrd=0.03 mult=1 m=1
XMFO xfo F VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=8 nf=1
XMCFO ISUM F xfo VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1
XMCC[0] VDD F VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1
XMCN3[0] F SENSE x5 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1
.ends
"""


def test_the_follower_is_broken_in_the_leaf():
    broken = loops.break_loop(LEAF, "follower")
    assert broken.node == "xcore.xptat.loop_break"
    assert broken.gate == "xcore.xptat.f"
    moved = {name for name, gate in gates(broken.netlist).items() if gate == "loop_break"}
    assert moved == {"XMCF", "XMF"}
    assert broken.netlist.count("+ ps=17") == 2


@pytest.mark.parametrize("old, new", [
    ("X2 xptat_xf xptat_f VDD", "X2 xptat_xf xptat_f xptat_xg"),
    ("X4 VDD xptat_f xptat_xfo", "X4 xptat_xf xptat_f xptat_xfo"),
    ("xptat_f", "xptat_g"),
])
def test_a_broken_or_missing_follower_stack_fails(cases, old, new):
    text = (cases / "follower_flat.spice").read_text().replace(old, new)
    with pytest.raises(tb.BenchError):
        loops.break_loop(text, "follower")
