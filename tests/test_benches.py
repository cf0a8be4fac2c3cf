import importlib.util
import os
import re
from pathlib import Path

import pytest

from measure import spice

ROOT = Path(__file__).resolve().parent.parent

CLEAN_LOG = """Circuit: * deck seeded from its power-up
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
q = 8.4395
"""


# OPERATING POINT FALLBACKS
def test_a_clean_log_passes():
    assert spice.failures(CLEAN_LOG) == []


@pytest.mark.parametrize("note", [
    "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
    "Note: Starting true gmin stepping", "Warning: source stepping failed",
    "Note: Starting source stepping", "Transient op started", "Note: Transient op finished successfully",
    "Error: no such vector q",
])
def test_a_fallback_or_error_voids_the_log(note):
    assert spice.failures(CLEAN_LOG + note + "\n") == [note]


RAW = """Title: walk
Plotname: Transient Analysis (linearized)
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(ib)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.2e-01
\t-3.5e-07

 1\t1.000000000000000e-04
\t1.3e-01
\t-3.6e-07
"""


def test_read_raw_gives_each_point(tmp_path):
    path = tmp_path / "walk.raw"
    path.write_text(RAW)
    names, rows = spice.read_raw(path)
    assert names == ["time", "v(ib)", "i(vdd)"]
    assert rows == [[0.0, 0.12, -3.5e-07], [1e-04, 0.13, -3.6e-07]]


@pytest.mark.parametrize("old, new", [("No. Points: 2", "No. Points: 3"), (" 1\t1.0000", " 2\t1.0000"),
                                      ("\t1.3e-01", "\tnan-ish"), ("Values:", "Values")])
def test_read_raw_refuses_a_garbled_file(tmp_path, old, new):
    path = tmp_path / "walk.raw"
    path.write_text(RAW.replace(old, new))
    with pytest.raises(ValueError):
        spice.read_raw(path)


def test_simulate_stops_on_a_fallback(tmp_path):
    # a deck whose op needs no stepping passes, and the same log with a note added fails
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\necho Transient op started\n.endc\n.end\n"
    with pytest.raises(SystemExit, match="Transient op"):
        spice.simulate("test", tmp_path, "divider", deck)
    log = spice.simulate("test", tmp_path, "plain", deck.replace("echo Transient op started\n", ""))
    assert spice.read_prints(log, ["v(b)"]) == {"v(b)": 0.5}


def test_powerup_lines_name_the_deck():
    lines = spice.powerup("response")
    assert "set deck = response.sp" in lines
    assert f"source {ROOT}/benches/powerup.ngs" in lines
    assert lines.index("set deck") < lines.index("source")
    assert (ROOT / "benches/powerup.ngs").is_file()


def test_ramped_source_rises_from_zero():
    assert spice.ramped(1.08) == "pwl(0 {1.08 * (1 - powerup)} 1m 1.08)"


# DECKS AGAINST THE CIRCUITS
def elements(text):
    """Instance and element lines, without comments, in their order."""
    return [line.split("$")[0].strip() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith(("*", "."))]


def test_core_ac_wires_the_channel_top():
    channel = (ROOT / "circuits/channel.sp").read_text()
    body = channel[channel.index("\n", channel.index(".subckt channel")):channel.index(".ends")]
    deck = elements((ROOT / "benches/core_ac.sp").read_text().split(".control")[0])
    top = elements(body)
    start = deck.index(top[0])
    assert deck[start:start + len(top)] == top


def test_stab_copy_differs_from_the_channel_top_only_by_its_probes():
    channel = (ROOT / "circuits/channel.sp").read_text()
    body = channel[channel.index("\n", channel.index(".subckt channel")):channel.index(".ends")]
    opened = (ROOT / "benches/channel_open.sp").read_text()
    copy = opened[opened.index("\n", opened.index(".subckt channel_open")):opened.index(".ends")]
    joined = [re.sub(r"(cm[ab](?:10k)?)_(sense|trim)", r"\1", line) for line in elements(copy)
              if not line.startswith(("vprobe", "iprobe"))]
    assert joined == elements(body)
    assert len([line for line in elements(copy) if line.startswith("vprobe")]) == 4


def bench_module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bank():
    return bench_module("bank")


def test_bank_is_typed_out_from_the_core(bank):
    text = bank.netlist()
    assert (ROOT / "benches/bank.sp").read_text() == text
    core = (ROOT / "circuits/gyrator.sp").read_text()
    assert len(re.findall(r"(?m)^xmd\d+ ib ib vss vss ", text)) == len(re.findall(r"(?m)^xmd\d+ ib ib vss vss ", core)) == 46
    assert len(re.findall(r"(?m)^xmr\d+ ibc ibc ib vss ", text)) == len(re.findall(r"(?m)^xmr\d+ ibc ibc ib vss ", core)) == 46


@pytest.mark.parametrize("units", [
    "xmb01 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u\n",
    "xmd01 ib ib vss vss sg13_lv_nmos w=0.15u l=100u\nxmd02 ib ib vss vss sg13_lv_nmos w=0.15u l=100u\n"
    "xmr01 ibc ibc ib vss sg13_lv_nmos w=0.15u l=100u\n",
])
def test_bank_refuses_a_core_without_its_diode_stack(bank, tmp_path, units):
    core = tmp_path / "gyrator.sp"
    core.write_text(f".subckt gyrator ib ibc vss\n{units}.ends\n")
    with pytest.raises(ValueError):
        bank.netlist(core)


# CAL BENCH LOGIC
@pytest.fixture
def cal():
    return bench_module("cal")


def test_cal_refuses_a_missing_build(cal, tmp_path, monkeypatch):
    monkeypatch.setattr(cal, "ROOT", tmp_path)
    monkeypatch.setattr(cal, "LOGIC", tmp_path / "build/cal_cosim.vvp")
    with pytest.raises(SystemExit, match="build/cal_cosim.vvp is missing; build it with make logic"):
        cal.logic()


def test_cal_refuses_a_stale_build(cal, tmp_path, monkeypatch):
    program = tmp_path / "build/cal_cosim.vvp"
    source = tmp_path / "rtl/calibration.sv"
    for path in (program, source):
        path.parent.mkdir()
        path.write_text("")
    os.utime(program, (1000, 1000))
    monkeypatch.setattr(cal, "ROOT", tmp_path)
    monkeypatch.setattr(cal, "LOGIC", program)
    monkeypatch.setattr(cal, "LOGIC_SOURCES", [source])
    with pytest.raises(SystemExit, match="older than rtl/calibration.sv"):
        cal.logic()
    os.utime(program, None)
    os.utime(source, (1000, 1000))
    assert cal.logic() == program
