import os

import pytest

import spice
from spice import SignoffEnvError, SpiceError

DIVIDER = """* divider
v1 top 0 1.8
r1 top mid 3k
r2 mid 0 1k
.control
op
let mid_voltage = v(mid)
print mid_voltage
echo "label = 7"
echo "label = 8"
{extra}
.endc
.end
"""


def divider(extra=""):
    return DIVIDER.replace("{extra}", extra)


# RUNNER

def test_figures_and_files(tmp_path):
    figures = spice.run_deck(tmp_path / "run", divider(), expect=["mid_voltage", "label"])
    assert figures["mid_voltage"] == [pytest.approx(0.45, rel=1e-6)]
    assert figures["label"] == [7.0, 8.0]
    init = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert init == ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
    assert "mid_voltage" in (tmp_path / "run" / "deck.log").read_text()


def test_nonzero_exit(tmp_path):
    deck = "* bad\nv1 a 0 1\nxmissing a 0 nosub\n.op\n.end\n"
    with pytest.raises(SpiceError, match="exited with 1(.|\n)*unknown subckt"):
        spice.run_deck(tmp_path, deck)


def test_missing_vector(tmp_path):
    with pytest.raises(SpiceError, match="nosuch"):
        spice.run_deck(tmp_path, divider("let broken = nosuch + 1"))


def test_failed_measure(tmp_path):
    extra = "tran 1n 10n\nmeas tran reach when v(mid)=5 rise=1\nprint reach"
    with pytest.raises(SpiceError, match="reach"):
        spice.run_deck(tmp_path, divider(extra))
    figures = spice.run_deck(tmp_path, divider(extra), expect=["mid_voltage"], may_fail=["reach"])
    assert figures["mid_voltage"] == [pytest.approx(0.45, rel=1e-6)]


def test_timestep_abort(tmp_path, cases):
    with pytest.raises(SpiceError, match="Timestep too small"):
        spice.run_deck(tmp_path, (cases / "stiff_inductor.sp").read_text())


def test_timestep_abort_lines():
    log = ("doAnalyses: TRAN:  Timestep too small; time = 4.3e-08, timestep = 0: cause unrecorded.\n"
           "tran simulation(s) aborted\n"
           "done = 1\n")
    assert len(spice.error_lines(log)) == 2


def test_nodeset_on_a_missing_node_fails(tmp_path):
    deck = "* nodeset\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.nodeset v(xcore.xstartup.s)=0\n" \
           ".control\nop\nlet mid = v(b)\necho \"mid = $&mid\"\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="non-existent node"):
        spice.run_deck(tmp_path / "deck", deck)
    (tmp_path / "deck" / "run.log").write_text((tmp_path / "deck" / "deck.log").read_text())
    with pytest.raises(SpiceError, match="xcore.xstartup.s"):
        spice.check_run_log(tmp_path / "deck")
    present = deck.replace("xcore.xstartup.s", "b")
    assert spice.run_deck(tmp_path / "present", present, expect=["mid"])["mid"] == [pytest.approx(0.5)]


def test_check_run_log_missing(tmp_path):
    with pytest.raises(SpiceError, match="not written"):
        spice.check_run_log(tmp_path)


def test_missing_figure(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        spice.run_deck(tmp_path, divider(), expect=["mid_voltage", "full_scale"])


@pytest.mark.parametrize("value", ["abc", "nan", "1.2e-3,4e-4"])
def test_garbled_figure(tmp_path, value):
    with pytest.raises(SpiceError, match="garbled"):
        spice.run_deck(tmp_path, divider(f'echo "gain = {value}"'), expect=["gain"])


def test_parse_figures():
    log = ("Circuit: * x\n"
           "tdelay              =  1.234e-09 targ=  2.0e-09 trig=  7.6e-10\n"
           "-i(v1) = 3.8e-06\n"
           "code = 3\n"
           "code = 4\n"
           "noise = inf\n")
    figures, garbled = spice.parse_figures(log)
    assert figures == {"tdelay": [1.234e-09], "code": [3.0, 4.0]}
    assert garbled == {"noise": ["inf"]}


# SIGNOFF ENVIRONMENT

def environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_CORNER": "ss_cold",
        "SIGNOFF_TEMP": "-40",
        "SIGNOFF_VDD": "1.62",
        "SIGNOFF_PROCESS": "ss",
        "SIGNOFF_SEED": "3",
    }


def test_env(tmp_path):
    env = spice.signoff_env(environment(tmp_path))
    assert (env.corner, env.process, env.temp, env.vdd, env.seed) == ("ss_cold", "ss", -40.0, 1.62, 3)
    assert env.header.name == "header.spice" and env.netlist.name == "netlist.spice"
    assert env.folder == tmp_path


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD",
                                 "SIGNOFF_PROCESS", "SIGNOFF_SEED"])
def test_env_missing_variable(tmp_path, key):
    environ = environment(tmp_path)
    del environ[key]
    with pytest.raises(SignoffEnvError, match=key):
        spice.signoff_env(environ)


def test_env_nominal_run_has_no_seed(tmp_path):
    environ = environment(tmp_path)
    environ["SIGNOFF_SEED"] = ""
    assert spice.signoff_env(environ).seed is None


def test_env_garbled_seed(tmp_path):
    environ = environment(tmp_path)
    environ["SIGNOFF_SEED"] = "three"
    with pytest.raises(SignoffEnvError, match="SIGNOFF_SEED"):
        spice.signoff_env(environ)


def test_env_missing_file(tmp_path):
    environ = environment(tmp_path)
    os.remove(environ["SIGNOFF_NETLIST"])
    with pytest.raises(SignoffEnvError, match="SIGNOFF_NETLIST"):
        spice.signoff_env(environ)


def test_env_garbled_number(tmp_path):
    environ = environment(tmp_path)
    environ["SIGNOFF_VDD"] = "1.8V"
    with pytest.raises(SignoffEnvError, match="SIGNOFF_VDD"):
        spice.signoff_env(environ)


# KIT HEADER

TT_HEADER = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include {kit}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include {kit}/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include {kit}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {kit}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {kit}/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include {kit}/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include {kit}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include {kit}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include {kit}/sky130A/libs.tech/combined/corners/tt.spice
.include {kit}/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include {kit}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include {kit}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param vdd=1.8
"""


def test_header_tt(kit_root):
    assert spice.kit_header("tt", 27, 1.8) == TT_HEADER.format(kit=kit_root)


def test_header_ss(kit_root):
    text = spice.kit_header("ss", -40, 1.62, res="high", cap="high").replace(str(kit_root), "KIT")
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "corners/ss.spice",
                 "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
                 "rescap/res_high__cap_high__lin.spice"):
        assert name in text
    assert "tt" not in text and "typical" not in text and "_nom" not in text
    assert text.endswith(".temp -40\n.param vdd=1.62\n")


def test_header_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(FileNotFoundError, match="nokit holds no sky130A"):
        spice.kit_header("tt", 27, 1.8)
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="kit model files are missing"):
        spice.kit_header("tt", 27, 1.8)


@pytest.mark.parametrize("value", [None, ""])
def test_header_without_pdk_root_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT is not set"):
        spice.kit_header("tt", 27, 1.8)


@pytest.mark.parametrize("arguments", [{"process": "nokit"}, {"res": "high"}, {"cap": "nominal"}])
def test_header_bad_corner(arguments):
    with pytest.raises(ValueError):
        spice.kit_header(**arguments)


def test_header_loads(tmp_path):
    deck = ("* kit header loads\n" + spice.kit_header("ff", 105, 1.98, res="low", cap="low")
            + "v1 a 0 1\nxr1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=35\n"
            + ".control\nop\nlet current = -i(v1)\nprint current\n.endc\n.end\n")
    figures = spice.run_deck(tmp_path, deck, expect=["current"])
    # rsheet 1700 at res low: (1700*34.9408/0.271152 + two heads) at 1 V
    assert figures["current"][0] == pytest.approx(4.56e-6, rel=0.02)


NESTED = """\
.subckt ibias_core VDD VSS IREF
xstartup VDD VSS KP ibias_startup
xptat VDD VSS ISUM KP
+ SP ibias_ptat
.ends
.subckt ibias_startup VDD VSS KP
XM1 KP S VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
R1 S VDD 1meg
.ends
.subckt ibias_ptat VDD VSS ISUM KICK SENSE
.ends
"""


def test_missing_nodes_resolves_every_level():
    paths = ["xcore.kp", "xcore.xstartup.s", "xcore.sp", "xcore.xptat.sense", "xcore.iref"]
    assert spice.missing_nodes(NESTED, {"xcore": "ibias_core"}, paths) == []


@pytest.mark.parametrize("path", ["xcore.kn", "xcore.xstartup.sense", "xcore.xnothere.s", "xdut.kp",
                                  "xcore.xstartup.s.deeper"])
def test_missing_nodes_names_what_is_absent(path):
    assert spice.missing_nodes(NESTED, {"xcore": "ibias_core"}, [path, "xcore.kp"]) == [path]
