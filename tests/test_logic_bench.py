import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ["tb/search_model_tb.sv", "tb/search_case.sv", "tb/search_scoreboard.sv", "benches/cal_cosim.sv", "rtl/channel_model.sv"]
RECORD = ["tb/record_tb.sv", "tb/search_case.sv", "tb/search_scoreboard.sv", "benches/cal_cosim.sv", "rtl/channel_model.sv"]

# typical corner, f0 near 1039 Hz at code 16
TYPICAL = {
    "gm1": 6.578e-8, "gm2": 2.618e-7, "gm3": 1.648e-8, "gin": 1.679e-7, "go_a": 4.95e-11, "go_b": 1.75e-10,
    "c_a": 2.0008e-11, "c_b": 2.0213e-11, "c_b_enabled": 2.0268e-11,
    "pole1": 3.49e5, "pole2": 1.337e6, "pole3": 2.75e5, "pole_in": 1.725e6,
    "range1": 0.0325, "range2": 0.0375, "range3": 0.0302, "range_in": 0.0317, "code_offset": 0.0,
}

BUG_HEADER = "// DELIBERATE TEST BUG: a copy of the search with a wrong decision, for the logic bench's tests.\n"


@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / "model_tt.txt").write_text("".join(f"{name} {value:g}\n" for name, value in TYPICAL.items()))
    return folder


def planted(tmp_path, old, new):
    text = (ROOT / "rtl/calibration.sv").read_text()
    assert text.count(old) == 1, f"the search no longer holds: {old}"
    path = tmp_path / "calibration_bug.sv"
    path.write_text(BUG_HEADER + text.replace(old, new))
    return path


def run_bench(tmp_path, models, cases, calibration=ROOT / "rtl/calibration.sv", *plusargs):
    listing = tmp_path / "cases.txt"
    listing.write_text("# name corner residual_mv noise_mv seed target forced listed\n" + "".join(line + "\n" for line in cases))
    program = tmp_path / "search_model.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Psearch_model_tb.CASES={len(cases)}", "-o", str(program),
                    *(str(ROOT / path) for path in BENCH), str(calibration)], check=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+cases={listing}", f"+model_dir={models}", *plusargs],
                          cwd=ROOT, capture_output=True, text=True)
    return done


def failures(done):
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert len(found) == 1, f"the bench printed no single result:\n{done.stdout}"
    listed = re.findall(r"(?m)^FAIL ", done.stdout)
    assert len(listed) == int(found[0]), done.stdout
    return int(found[0])


def test_swapped_lead_and_lag_are_caught(tmp_path, models):
    bug = planted(tmp_path, "wire leads = ~first_read & cmp;", "wire leads = first_read & ~cmp;")
    done = run_bench(tmp_path, models, ["tt tt 0 0 1 - - -"], bug, "+limit_ms=30")
    assert failures(done) > 0
    assert re.search(r"(?m)^FAIL tt: trial 1 .* runs code 24 where the table gives 8$", done.stdout), done.stdout


def test_tie_that_clears_is_caught(tmp_path, models):
    bug = planted(tmp_path, "= leads ? (code & ~bit_mask) : code;", "= (leads || first_read == cmp) ? (code & ~bit_mask) : code;")
    done = run_bench(tmp_path, models, ["tie tt 0 0 1 - 0:11 -"], bug, "+limit_ms=30")
    assert failures(done) > 0
    assert re.search(r"(?m)^FAIL tie: trial 1 .* runs code 8 where the table gives 24$", done.stdout), done.stdout


def test_missing_parameter_file_fails(tmp_path, models):
    done = run_bench(tmp_path, models, ["lost no_such_corner 0 0 1 - - -"])
    assert failures(done) == 1
    assert "FAIL lost: cannot open the parameter file" in done.stdout


def test_unfinished_search_fails(tmp_path, models):
    done = run_bench(tmp_path, models, ["short tt 0 0 1 - - -"], ROOT / "rtl/calibration.sv", "+limit_ms=20")
    assert failures(done) > 0
    assert "FAIL short: the search did not finish within 20 ms" in done.stdout


def test_forced_trial_that_never_runs_fails(tmp_path, models):
    done = run_bench(tmp_path, models, ["late tt 0 0 1 - 40:10 -"], ROOT / "rtl/calibration.sv", "+limit_ms=20")
    assert failures(done) > 0
    assert "FAIL late: forced trial 40 never ran" in done.stdout


@pytest.mark.parametrize("line", ["broken tt zero 0 1 - - -", "broken tt 0 0 1 - -", "broken tt 0 0 1 low - -",
                                  "broken tt 0 0 1 - - maybe"])
def test_unreadable_case_stops_the_run(tmp_path, models, line):
    done = run_bench(tmp_path, models, [line])
    assert done.returncode != 0
    assert "failures = " not in done.stdout


def test_unreadable_forced_reads_fail(tmp_path, models):
    done = run_bench(tmp_path, models, ["odd tt 0 0 1 - 3:2 -"])
    assert failures(done) == 1
    assert "FAIL odd: cannot read the forced reads" in done.stdout


def test_record_line(tmp_path, models):
    program = tmp_path / "record.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *(str(ROOT / path) for path in RECORD),
                    str(ROOT / "rtl/calibration.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+model={models / 'model_tt.txt'}", "+target=8"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    record = re.search(r"(?m)^record code=(\d+) f0_hz=(\S+) error_pct=(\S+) searches=(\d+) done=(\d) ", done.stdout)
    assert record, done.stdout
    assert record[5] == "1"
    assert abs(float(record[3])) <= 4.0


def test_far_final_code_fails_the_f0_check(tmp_path, models):
    bug = planted(tmp_path, "code     <= result;", "code     <= 5'd31;")
    done = run_bench(tmp_path, models, ["far tt 0 0 1 - - -"], bug)
    assert failures(done) > 0
    assert re.search(r"(?m)^FAIL far: code 31 has f0 \S+ Hz, \S+% from the tone", done.stdout), done.stdout


def test_incomplete_parameter_file_stops_the_run(tmp_path, models):
    text = (models / "model_tt.txt").read_text()
    (models / "model_tt.txt").write_text(text.replace("pole3", "# pole3"))
    done = run_bench(tmp_path, models, ["short_file tt 0 0 1 - - -"])
    assert done.returncode != 0
    assert "failures = " not in done.stdout


def test_listed_miss_counts_apart(tmp_path, models):
    bug = planted(tmp_path, "code     <= result;", "code     <= 5'd31;")
    done = run_bench(tmp_path, models, ["far tt 0 0 1 - - miss", "near tt 0 0 1 - - -"], bug)
    assert failures(done) > 0
    assert re.search(r"(?m)^MISS far: code 31 has f0 ", done.stdout), done.stdout
    assert re.search(r"(?m)^listed_misses = 1$", done.stdout), done.stdout


def test_unequal_reads_in_both_orders(tmp_path, models):
    done = run_bench(tmp_path, models, ["lead tt 0 0 1 - 0:01 -", "lag tt 0 0 1 - 0:10 -"], ROOT / "rtl/calibration.sv",
                     "+limit_ms=20", "+trace")
    assert re.search(r"(?m)^TRACE lead: trial 0 .* code 16, reads 01, clear bit 4, next code 8$", done.stdout), done.stdout
    assert re.search(r"(?m)^TRACE lag: trial 0 .* code 16, reads 10, keep bit 4, next code 24$", done.stdout), done.stdout


def test_late_release_is_caught(tmp_path, models):
    copy = tmp_path / "rtl/calibration.sv"
    copy.parent.mkdir()
    copy.write_text((ROOT / "rtl/calibration.sv").read_text())
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests/faults/clamp_late.patch")], cwd=tmp_path, check=True)
    done = run_bench(tmp_path, models, ["late tt 0 0 1 - - -"], copy, "+limit_ms=20")
    assert failures(done) > 0
    assert re.search(r"(?m)^FAIL late: clamp fell at 15.531 ms, 15.625 us after the tone edge$", done.stdout), done.stdout
    assert re.search(r"(?m)^FAIL late: strobe at 16.016 ms comes 0.484 ms after clamp fell", done.stdout), done.stdout


def test_strobe_with_clamp_high_is_caught(tmp_path, models):
    bug = planted(tmp_path, "      RISE_HOLD: begin\n        clamp  = 1'b0;", "      RISE_HOLD: begin\n        clamp  = ~tone;")
    done = run_bench(tmp_path, models, ["high tt 0 0 1 - - -"], bug, "+limit_ms=20")
    assert failures(done) > 0
    assert re.search(r"(?m)^FAIL high: clamp rose at 14.516 ms before its strobe$", done.stdout), done.stdout
    assert re.search(r"(?m)^FAIL high: strobe at 14.516 ms with clamp high$", done.stdout), done.stdout


def test_records_search_runs_on_a_committed_model(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("records", ROOT / "tb/records.py")
    records = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(records)
    monkeypatch.setattr(records, "BUILD", tmp_path)
    program = records.build()
    result = records.search(program, ROOT / "tests/cases/model_tt.txt", residual=f"{records.RESIDUAL_3SIGMA_MV * 1e-3:g}",
                            noise="0.0003", seed=3)
    assert result["ran"] and result["met"], result
