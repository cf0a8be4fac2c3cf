import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    program = tmp_path_factory.mktemp("search") / "search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tb/search_tb.sv"),
                    str(ROOT / "benches/cal_cosim.sv"), str(ROOT / "rtl/calibration.sv")], check=True)
    return program


def run(program, *arguments):
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, check=True)
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert found, f"the bench printed no result:\n{done.stdout}"
    return int(found[-1]), done.stdout


@pytest.mark.parametrize("target", [0, 1, 7, 14, 16, 24, 30, 31])
def test_search_finds_the_code(bench, target):
    failures, log = run(bench, f"+target={target}")
    assert failures == 0, log


def test_search_recovers_from_a_load_step(bench):
    failures, log = run(bench, "+target=14", "+disturb=1")
    assert failures == 0, log
