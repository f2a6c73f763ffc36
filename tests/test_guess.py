import pytest

import ibias_tb as tb
import spice


def test_guess_control_copies_every_loop_net_and_resets():
    lines = tb.guess_control("xcore.", restore_temp=-30).splitlines()
    nodes = ["kp", "kl", "kn", "sp", "sl", "sn", "isum", "gkp", "gkl", "gkn"]
    expected = []
    for node in nodes:
        expected += [f"let guess = v(xcore.{node})", f"alterparam guess_{node} = $&guess"]
    assert lines == expected + ["alterparam restore_temp = -30", "reset", "option reltol = 1e-05"]


def test_the_nodeset_without_a_guess_holds_the_kick_gates_alone():
    assert tb.startup_nodeset("xdut.xcore.") == \
        ".nodeset v(xdut.xcore.gkp)=0 v(xdut.xcore.gkl)=0 v(xdut.xcore.gkn)=0\n"
    params, nodeset = tb.startup_nodeset("xcore.", guess=True).splitlines()
    assert params.split()[1:] == [f"guess_{node}=0" for node in tb.GUESS_NODES]
    assert nodeset.split()[1:] == [f"v(xcore.{node})={{guess_{node}}}" for node in tb.GUESS_NODES]


def test_figure_index_out_of_range_fails():
    figures = {"point": [1.0, 2.0]}
    assert tb.figure(figures, "point", -2) == 1.0
    assert tb.figure(figures, "point", 1) == 2.0
    for index in (2, -3):
        with pytest.raises(tb.BenchError, match="printed 2 times"):
            tb.figure(figures, "point", index)


def test_split_steps_wants_each_name_once_per_step():
    figures = {"iref_ua": [4.0, 4.1], "loop_ptat_ua": [0.17, 0.18]}
    steps = tb.split_steps(figures, ("iref_ua", "loop_ptat_ua"), 2, "core")
    assert steps == [{"iref_ua": [4.0], "loop_ptat_ua": [0.17]}, {"iref_ua": [4.1], "loop_ptat_ua": [0.18]}]
    with pytest.raises(tb.BenchError, match="printed 1 times"):
        tb.split_steps({"iref_ua": [4.0, 4.1], "loop_ptat_ua": [0.17]}, ("iref_ua", "loop_ptat_ua"), 2, "core")


def test_an_empty_sweep_fails_before_it_runs():
    with pytest.raises(tb.BenchError, match="at least one temperature"):
        tb.core_points(None, [], 1.8, 17)
    with pytest.raises(tb.BenchError, match="at least one condition"):
        tb.top_grid(None, [], 17, [(True, 63, 0.9)])
    with pytest.raises(tb.BenchError, match="at least one condition"):
        tb.top_grid(None, [(27, 1.8)], 17, [])


def test_a_guess_that_fails_its_checks_is_solved_fresh(capsys):
    asked = []

    def solve(guess):
        asked.append(guess)
        if guess:
            raise tb.BenchError("loop ptat carries 0.01 uA")
        return "fresh"

    assert tb.guessed(solve, "core") == "fresh"
    assert asked == [True, False]
    assert "solved again from fresh operating points" in capsys.readouterr().out


def test_a_simulator_error_of_the_guess_is_solved_fresh():
    def broken(guess):
        if guess:
            raise spice.SpiceError("Error: 3.3e+299, 2 out of range for ^")
        return "fresh"

    assert tb.guessed(broken, "whole circuit") == "fresh"


def test_a_fresh_failure_stands():
    for error in (tb.BenchError("the circuit is not alive"), spice.SpiceError("ngspice reported errors")):
        def failing(guess):
            raise error

        with pytest.raises(type(error)):
            tb.guessed(failing, "core")
