import pytest

import ibias_tb as tb
import loops

STACKED = """.subckt ibias_ctat_nl VDD VSS ISUM KICK SENSE
XMP1[1] x1 KICK VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=16
XMP1[0] x1 KICK VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=16
XMCP1[1] na KICK x1 VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16
XMCP1[0] na KICK x1 VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16
XMP2 x2 KICK VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=16
XMCP2 KICK KICK x2 VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=16
.ends
"""


def broken_gates(text):
    return sorted(line.split()[0] for line in text.splitlines() if loops.BROKEN_NET in line.split())


def test_a_plain_mirror_moves_one_gate():
    text = ".subckt ibias_ptat VDD VSS ISUM KICK SENSE\nXMP1 SENSE KICK VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4\n.ends\n"
    assert broken_gates(loops.break_loop(text, "ibias_ptat", "sense")) == ["XMP1"]


def test_a_self_cascode_moves_every_gate_of_its_stack():
    assert broken_gates(loops.break_loop(STACKED, "ibias_ctat_nl", "na")) == \
        ["XMCP1[0]", "XMCP1[1]", "XMP1[0]", "XMP1[1]"]


def test_a_missing_mirror_fails():
    with pytest.raises(tb.BenchError):
        loops.break_loop(STACKED, "ibias_ctat_nl", "sense")
