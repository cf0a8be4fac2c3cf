"""Long records of the calibration search around the channel model, written as tables under doc/records."""

import concurrent.futures
import math
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model as channel_model  # noqa: E402

BUILD = ROOT / "build/records"
RECORDS = ROOT / "doc/records"
SOURCES = ["tb/record_tb.sv", "tb/search_case.sv", "tb/search_scoreboard.sv", "benches/cal_cosim.sv",
           "rtl/channel_model.sv", "rtl/calibration.sv"]
WORKERS = 2                   # simulations and searches at a time, the machine's share

CORNERS = ["tt", "ss_cold", "ff_hot"]
FAST, SLOW = "ff_hot,temp=0", "ss_cold,temp=70"   # crossings with f0 furthest above and below the tone
POINTS = CORNERS + [SLOW, FAST, "ff_hot,vdd=1.08", "ss_bcs", "ff_wcs", "sf_hot_low", "fs_hot_low"]
RESIDUAL_3SIGMA_MV = 1.5      # the specification's limit for the read's residual at 3 sigma
TONE_LIMIT_PCT = 4.0
TONE_10K_HZ = 1e4
LOW_10K_HZ, HIGH_10K_HZ = 5e3, 20e3   # the model bench's tones for the 10 kHz channel
FIRST_READ_MS = 14.016        # clamp's fall for the first read of the first trial, from a traced search
TRIAL_MS = 14.0               # twelve settling periods and the two reads
SEARCH_TRIALS = 7             # five bits and the two rechecks
AFTER_MS = 150.0              # a load step after the search, which ends near 100 ms


# RUNS
def run(command, log, check=True):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    if check and done.returncode:
        sys.exit(f"records: {' '.join(command[:4])} ... failed, see {log}")
    return done.stdout


def slug(point):
    return point.replace(",", "_").replace("=", "")


def sign_off(config, bench, point, samples=False):
    """One bench at one point through the sign-off tool, in a run folder of its own."""
    corner, _, at = point.partition(",")
    out = BUILD / f"{bench}_{slug(point)}"
    # A run of one sample takes one core, because two run side by side, and
    # a run of seeds takes the machine's share.
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out),
               "-j", str(WORKERS if samples else 1)]
    command += ["--at", at] if at else []
    command += [] if samples else ["--samples", "0"]
    # A missed row makes the tool exit non-zero, so the caller checks the figures it needs.
    run(command, BUILD / f"{bench}_{slug(point)}.log", check=False)
    return out / "spec" / bench


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@dataclass(frozen=True)
class Model:
    path: Path            # the 1 kHz channel's parameters, for the search
    parameters_10k: dict
    figures: dict

    def f0_10k_error_pct(self, code, ratio=1.0):
        """The 10 kHz channel's f0 at a code against 10 kHz, with its ratio to the 1 kHz channel moved by ratio."""
        centre = channel_model.centre_hz(self.parameters_10k, code, LOW_10K_HZ, HIGH_10K_HZ)
        return 100 * (ratio * centre / TONE_10K_HZ - 1)


def model_at(point):
    """Parameter files and figures of the model bench at a point, run once."""
    folder = BUILD / f"model_{slug(point)}" / "spec" / "model"
    found = sorted(folder.glob("*/model.txt"))
    if not found:
        sign_off("benches/crossings.toml", "model", point)
        found = sorted(folder.glob("*/model.txt"))
    if len(found) != 1 or not (found[0].parent / "model10k.txt").is_file():
        sys.exit(f"records: the model bench at {point} left {len(found)} parameter files of the 1 kHz channel "
                 "and needs the 10 kHz channel's beside them")
    # A run that stopped in its tone sweep leaves both parameter files behind.
    values = figures((found[0].parent / "command.log").read_text())
    if "max_error_10k_db" not in values:
        sys.exit(f"records: the model bench at {point} printed no figures, see {found[0].parent / 'command.log'}")
    parameters_10k = channel_model.read_parameters((found[0].parent / "model10k.txt").read_text())
    return Model(found[0], parameters_10k, values)


def quality(path):
    """Pole Q of the linear model at code 16 from its parameter file."""
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) (\S+)$", path.read_text())}
    return math.sqrt(values["gm1"] * values["gm2"] * values["c_b"] / values["c_a"]) / values["gm3"]


def build():
    program = BUILD / "record.vvp"
    BUILD.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-o", str(program), *SOURCES], BUILD / "record_build.log")
    return program


RECORD = re.compile(r"(?m)^record code=(\d+) f0_hz=(\S+) error_pct=(\S+) searches=(\d+) done=(\d) failures=(\d+) "
                    r"phase_deg=(\S+) tone_gain=(\S+)$")


def search(program, model, **settings):
    """One search around the model; settings become plusargs."""
    command = ["vvp", "-n", str(program), f"+model={model}"] + [f"+{name}={value}" for name, value in settings.items()]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = RECORD.search(done.stdout)
    if not found:
        return {"ran": False, "text": (done.stdout + done.stderr).strip().splitlines()[-1:]}
    code, f0, error, searches, finished, failures, phase, gain = found.groups()
    result = {"ran": True, "code": int(code), "f0_hz": float(f0), "error_pct": float(error), "searches": int(searches),
              "done": finished == "1", "failures": int(failures), "phase_deg": float(phase), "tone_gain": float(gain)}
    result["met"] = result["done"] and result["failures"] == 0 and abs(result["error_pct"]) <= TONE_LIMIT_PCT
    return result


def searches(program, jobs):
    """Searches in parallel, one vvp a worker; jobs are (key, model, settings)."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(search, program, model, **settings) for key, model, settings in jobs}
        return {key: future.result() for key, future in futures.items()}


def cell(result):
    if not result["ran"]:
        return "no result (miss)"
    text = f"{result['code']}, {result['error_pct']:+.2f}%"
    if result["searches"] > 1:
        text += f", {result['searches']} searches"
    return text if result["met"] else text + " (miss)"


def fill(row, results, keys, misses, where):
    """Cells of one table row, and a miss for each search that did not meet the tone."""
    for key in keys:
        row.append(cell(results[key]))
        if not results[key]["met"]:
            misses.append(f"{where(key)}: {cell(results[key])}")
    return row


CLEAN = "Every search in this record finished within 4% of the tone with no failure in the scoreboard."
CLEAN_10K = CLEAN[:-1] + ", and the 10 kHz channel lay within 4% of 10 kHz at every code found."


def write(name, title, command, body, misses, clean=CLEAN):
    RECORDS.mkdir(parents=True, exist_ok=True)
    lines = [f"# {title}", "", f"Made by `{command}`. {body[0]}", *body[1:], ""]
    if misses:
        lines += ["## Misses", "", *(f"- {miss}" for miss in misses), ""]
    else:
        lines += [clean, ""]
    (RECORDS / f"{name}.md").write_text("\n".join(lines))
    print(f"records: {name}: {len(misses)} misses")
    return misses


def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header), *("| " + " | ".join(row) + " |" for row in rows)]


def printed(folder):
    """What one run printed, from its deck and from its post script."""
    return "".join(path.read_text() for path in (folder / "run.log", folder / "post.log") if path.is_file())


def seed_figures(bench, figure):
    """One figure of each of a bench's 30 seeds at tt, from its run folder, run once."""
    folder = BUILD / f"{bench}_tt" / "spec" / bench

    def logs():
        return sorted(folder.glob("tt_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))

    if not logs():
        sign_off("signoff/nonexcess.toml", bench, "tt", samples=True)
    values, lost = [], []
    for log in logs():
        seed = int(log.parent.name.rsplit("_", 1)[1])
        found = re.findall(rf"(?m)^{figure} = (\S+)", printed(log.parent))
        if found:
            values.append((seed, float(found[-1])))
        else:
            lost.append(seed)
    if len(values) + len(lost) != 30:
        sys.exit(f"records: the {bench} bench left {len(values) + len(lost)} seeds, not 30")
    return values, lost


def nominal_figure(bench, figure, point="tt,load_a=0"):
    """One figure of a bench with no mismatch, from its run folder, run once."""
    folder = BUILD / f"{bench}_{slug(point)}" / "spec" / bench
    if not list(folder.glob("*/run.log")):
        sign_off("signoff/nonexcess.toml", bench, point)
    logs = list(folder.glob("*/run.log"))
    found = re.findall(rf"(?m)^{figure} = (\S+)", printed(logs[0].parent)) if len(logs) == 1 else []
    if not found:
        sys.exit(f"records: no {figure} of the {bench} bench at {point}")
    return float(found[-1])


# RECORDS
def models_at(points):
    """Model bench at each point, a worker each, as in searches."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(points, pool.map(model_at, points)))


def f0_10k_cell(error):
    text = f"{error:+.2f}%"
    return text if abs(error) <= TONE_LIMIT_PCT else text + " (miss)"


def spread(program):
    models = models_at(POINTS)
    residuals = (0.0, RESIDUAL_3SIGMA_MV, -RESIDUAL_3SIGMA_MV)
    jobs = [((point, residual), models[point].path, {"residual": f"{residual * 1e-3:g}"})
            for point in POINTS for residual in residuals]
    results = searches(program, jobs)
    rows, rows_10k, misses = [], [], []
    for point in POINTS:
        model = models[point].figures
        rows.append([point, f"{model['f0_hz']:.1f}", f"{model['transistor_f0_hz']:.1f}", f"{model['q']:.2f}",
                     f"{model['max_error_db']:.3f}", *(cell(results[point, residual]) for residual in residuals)])
        misses += [f"{point}, residual {residual:+.2f} mV: {cell(results[point, residual])}"
                   for residual in residuals if not results[point, residual]["met"]]

        cells = []
        for residual in residuals:
            result = results[point, residual]
            if not result["ran"]:
                cells.append("no search")
                continue
            error = models[point].f0_10k_error_pct(result["code"])
            cells.append(f"{result['code']}, {f0_10k_cell(error)}")
            if abs(error) > TONE_LIMIT_PCT:
                misses.append(f"10 kHz channel at {point}, residual {residual:+.2f} mV: code {result['code']}, "
                              f"{error:+.2f}%")
        rows_10k.append([point, f"{model['f0_10k_hz']:.0f}", f"{model['transistor_f0_10k_hz']:.0f}",
                         f"{model['q_10k']:.2f}", f"{model['max_error_10k_db']:.3f}", *cells])
    labels = ["no residual", f"+{RESIDUAL_3SIGMA_MV} mV", f"-{RESIDUAL_3SIGMA_MV} mV"]
    body = [
        "The model bench ran at each point through `signoff sim benches/crossings.toml model` on the extracted core, "
        "and the search ran in Icarus around the model with those parameters, a 1 mV tone and the read's residual "
        f"at the specification's 3 sigma limit ({RESIDUAL_3SIGMA_MV} mV) in both signs. The f0 error is the model's "
        "small-signal centre at the found code with calibration idle, against the 1 kHz tone.",
        "",
        *table(["point", "model f0 at code 16 (Hz)", "transistor f0 at code 16 (Hz)", "model Q", "model error (dB)",
                *labels], rows),
        "",
        "## 10 kHz channel",
        "",
        "The 10 kHz channel follows the code that the search found on the 1 kHz channel. Its f0 at that code is the "
        "centre of a band-pass fit to the small-signal response of the model's 10 kHz parameters at the point "
        "(model10k.txt of the same model bench run, 10 kHz core from its schematic), poles included, against 10 kHz. "
        "No mismatch is in this table.",
        "",
        *table(["point", "model f0 at code 16 (Hz)", "transistor f0 at code 16 (Hz)", "model Q", "model error (dB)",
                *(f"code, f0 error, {label}" for label in labels)], rows_10k),
    ]
    return write("calibration_spread", "Calibration over the process spread", "make records-spread", body, misses,
                 CLEAN_10K)


def residual(program):
    # A seed whose bench run printed no figure is listed, and the record goes on without it.
    seeds, lost = seed_figures("offset", "node_b_offset_mv")
    ratios, lost_10k = seed_figures("ac10k", "ratio_error_pct")
    ratios = dict(ratios)
    nominal = nominal_figure("ac10k", "ratio_error_pct")
    misses = [f"seed {seed}: the offset bench's run printed no node_b_offset_mv" for seed in lost]
    misses += [f"seed {seed}: the ac10k bench's run printed no ratio_error_pct" for seed in lost_10k]
    seeds = [(seed, value) for seed, value in seeds if seed in ratios]
    points = ["tt", FAST, SLOW]
    models = {point: model_at(point) for point in points}
    jobs = [((point, seed, sign), models[point].path, {"residual": f"{sign * value * 1e-3:g}"})
            for point in points for seed, value in seeds for sign in (1, -1)]
    results = searches(program, jobs)
    rows, rows_10k = [], []
    errors = {point: [] for point in points}
    for seed, value in seeds:
        keys = [(point, seed, sign) for point in points for sign in (1, -1)]
        rows.append(fill([str(seed), f"{value:+.3f}"], results, keys, misses,
                         lambda key: f"seed {key[1]}, residual {key[2] * value:+.3f} mV at {key[0]}"))

        # the seed's ratio of the two centres, against the nominal one
        shift = (1 + ratios[seed] / 100) / (1 + nominal / 100)
        cells = []
        for point, _, sign in keys:
            result = results[point, seed, sign]
            if not result["ran"]:
                cells.append("no search")
                continue
            error = models[point].f0_10k_error_pct(result["code"], shift)
            errors[point].append(error)
            cells.append(f0_10k_cell(error))
            if abs(error) > TONE_LIMIT_PCT:
                misses.append(f"10 kHz channel, seed {seed}, residual {sign * value:+.3f} mV at {point}: "
                              f"code {result['code']}, {error:+.2f}%")
        rows_10k.append([str(seed), f"{ratios[seed]:+.3f}", f"{100 * (shift - 1):+.3f}", *cells])

    # each point's codes and the 10 kHz error at the seeds' 3 sigma of the ratio
    shifts = [100 * ((1 + value / 100) / (1 + nominal / 100) - 1) for value in ratios.values()]
    mean, sigma = statistics.mean(shifts), statistics.stdev(shifts)
    summary = []
    for point in points:
        codes = sorted({results[point, seed, sign]["code"] for seed, _ in seeds for sign in (1, -1)
                        if results[point, seed, sign]["ran"]})
        drawn = [models[point].f0_10k_error_pct(code) for code in codes]
        low = min(models[point].f0_10k_error_pct(code, 1 + (mean - 3 * sigma) / 100) for code in codes)
        high = max(models[point].f0_10k_error_pct(code, 1 + (mean + 3 * sigma) / 100) for code in codes)
        count = sum(abs(error) > TONE_LIMIT_PCT for error in errors[point])
        if max(-low, high) > TONE_LIMIT_PCT:
            misses.append(f"10 kHz channel at {point}, 3 sigma of the ratio on codes {', '.join(map(str, codes))}: "
                          f"{low:+.2f}% to {high:+.2f}% (a projection, not a seed)")
        summary.append([point, ", ".join(map(str, codes)), " and ".join(f"{error:+.2f}" for error in drawn),
                        f"{min(errors[point]):+.2f} to {max(errors[point]):+.2f}", f"{low:+.2f} to {high:+.2f}",
                        f"{count} of {len(errors[point])}"])
    body = [
        "The offset bench ran its 30 seeds at tt through `signoff sim signoff/nonexcess.toml offset`, whose "
        "node_b_offset_mv is the difference V_B(t2) - V_B(t1) at which a double-sampled read flips. Each seed's "
        "residual was applied in the model's comparator in both signs, at tt and at the fast and slow crossings, "
        "whose parameters come from the model bench there. The residual was drawn at tt only, and the crossings "
        "reuse it.",
        "",
        *table(["seed", "residual (mV)", *(f"{point} {sign}" for point in points for sign in ("as drawn", "reversed"))],
               rows),
        "",
        "## 10 kHz channel",
        "",
        "The 10 kHz channel takes the code that each search found. The ac10k bench ran the same 30 seeds at tt "
        "(`signoff sim signoff/nonexcess.toml ac10k`), whose ratio_error_pct is 100 (f0_10k / (10 f0_1k) - 1) at "
        f"code 16, and once with no mismatch ({nominal:+.3f}%). Each seed moves the 10 kHz channel's f0 by its ratio "
        "against the nominal one, so the 1 kHz channel's own mismatch, which the code trims out, lands on the 10 kHz "
        "channel. The 10 kHz f0 at the found code is the centre of a band-pass fit to the small-signal response of "
        "the model's 10 kHz parameters at the point (10 kHz core from its schematic), times that ratio, against "
        "10 kHz. The searches ran on the 1 kHz model with no mismatch, so the code does not follow the seed's own "
        "1 kHz centre, and the seeds of the two benches are paired by number.",
        "",
        *table(["seed", "ratio error (%)", "against nominal (%)",
                *(f"{point} {sign}" for point in points for sign in ("as drawn", "reversed"))], rows_10k),
        "",
        "## Fast crossing under mismatch",
        "",
        f"Over the {len(shifts)} seeds of ac10k the ratio against the nominal one has a mean of {mean:+.3f}% and a "
        f"sigma of {sigma:.3f}%. At the fast crossing ({FAST}) the search ends near the bottom of the DAC, where a "
        "step is 2.9% of f0 rather than the 2.2% at code 16. The last column but one puts the mean and 3 sigma of the ratio "
        "on every code found at the point.",
        "",
        *table(["point", "codes found", "10 kHz error, no mismatch (%)", "10 kHz error over the seeds (%)",
                "at the mean and 3 sigma of the ratio (%)", "misses of 4%"], summary),
    ]
    return write("offset", "Residual of the read in both signs", "make records-offset", body, misses, CLEAN_10K)


def noise(program):
    points = ["tt", FAST, SLOW]
    sigma = {}
    for point in points:
        folder = sign_off("benches/crossings.toml", "node_b_noise", point)
        logs = list(folder.glob("*/run.log"))
        found = re.findall(r"(?m)^node_b_noise_uvrms = (\S+)", logs[0].read_text()) if len(logs) == 1 else []
        if not found:
            sys.exit(f"records: no node_b_noise_uvrms at {point}")
        sigma[point] = float(found[-1]) * 1e-6
    models = {point: model_at(point).path for point in points}
    seeds = range(1, 11)
    cases = [(0.0, "no residual"), (RESIDUAL_3SIGMA_MV, f"+{RESIDUAL_3SIGMA_MV} mV"),
             (-RESIDUAL_3SIGMA_MV, f"-{RESIDUAL_3SIGMA_MV} mV")]
    jobs = [((point, seed, value), models[point],
             {"noise": f"{sigma[point]:g}", "seed": seed, "residual": f"{value * 1e-3:g}"})
            for point in points for seed in seeds for value, _ in cases]
    results = searches(program, jobs)
    rows, misses = [], []
    for point in points:
        for value, label in cases:
            group = [results[point, seed, value] for seed in seeds]
            met = [result for result in group if result["met"]]
            errors = [result["error_pct"] for result in group if result["ran"]]
            rows.append([point, f"{sigma[point] * 1e6:.0f}", label, f"{len(met)} of {len(group)}",
                         f"{min(errors):+.2f} to {max(errors):+.2f}" if errors else "none",
                         str(max((result.get("searches", 0) for result in group), default=0))])
            misses += [f"{point}, {label}, seed {seed}: {cell(results[point, seed, value])}"
                       for seed in seeds if not results[point, seed, value]["met"]]
    body = [
        "Node B noise is the output noise of the channel over 10 Hz to 1 MHz from .noise "
        "(`signoff sim benches/crossings.toml node_b_noise`, calibration idle, extracted core). ngspice has no "
        "periodic noise analysis, so this is an estimate, and the comparator's own input noise is not in it. The model "
        "draws it at clamp's fall and at the strobe of each read, correlated through node B's band-pass, with seeds "
        "1 to 10, alone and with the 3 sigma residual in both signs.",
        "",
        *table(["point", "node B noise (uVrms)", "residual", "searches met", "f0 error (%)", "most searches"], rows),
    ]
    return write("noise", "Node B noise", "make records-noise", body, misses)


def load_step(program):
    points = ["tt", FAST, SLOW]
    models = {point: model_at(point).path for point in points}
    moments = [(f"trial {trial}, before the reads", FIRST_READ_MS + TRIAL_MS * trial - 0.1) for trial in range(SEARCH_TRIALS)]
    moments += [(f"trial {trial}, mid settling", FIRST_READ_MS + TRIAL_MS * trial - 6.0) for trial in range(SEARCH_TRIALS)]
    moments += [(f"trial {trial}, in the first read", FIRST_READ_MS + TRIAL_MS * trial + 0.25)
                for trial in range(SEARCH_TRIALS)]
    jobs = [((point, label, amps), models[point], {"load_step_a": amps, "load_step_ms": f"{at:.3f}"})
            for point in points for label, at in moments for amps in (1, -1)]
    results = searches(program, jobs)

    # after the search, f0 at the found code from node B's phase against the tone
    after = [((point, amps), models[point], {"load_step_a": amps, "load_step_ms": AFTER_MS, "hold_ms": 50,
                                             "phase_periods": 10})
             for point in points for amps in (0, 1, -1)]
    settled = searches(program, after)

    rows, misses = [], []
    for label, _ in moments:
        keys = [(point, label, amps) for point in points for amps in (1, -1)]
        rows.append(fill([label], results, keys, misses, lambda key: f"{key[0]}, {key[2]:+d} A step in {key[1]}"))

    after_rows = []
    for point in points:
        q = quality(models[point])
        for amps in (0, 1, -1):
            result = settled[point, amps]
            if not result["ran"]:
                misses.append(f"{point}, {amps:+d} A after the search: no result")
                continue
            # tan(phase) = Q (f0 / f - f / f0) at the tone
            ratio = math.tan(math.radians(result["phase_deg"])) / q
            centre = (ratio + math.sqrt(ratio * ratio + 4)) / 2
            after_rows.append([point, f"{amps:+d}", str(result["code"]), f"{result['phase_deg']:+.2f}",
                               f"{100 * (centre - 1):+.2f}", f"{result['error_pct']:+.2f}"])
            if abs(100 * (centre - 1)) > TONE_LIMIT_PCT:
                misses.append(f"{point}, {amps:+d} A after the search: f0 {100 * (centre - 1):+.2f}% at the load")
    body = [
        "A 1 A load step (10 mV across the shunt) was applied once in each search, in each of the seven trials of a "
        "search with no restart: 0.1 ms or 6 ms before clamp falls for the trial's first read, or 0.25 ms after it, "
        f"halfway through that read. clamp falls for the first read of trial k at {FIRST_READ_MS} + {TRIAL_MS:g} k ms. "
        "Parameters come from the model bench at each point.",
        "",
        *table(["step", *(f"{point} {amps:+d} A" for point in points for amps in (1, -1))], rows),
        "",
        "## After the search",
        "",
        f"A step at {AFTER_MS:g} ms, after the search has ended, leaves node A at a new DC level through gm2, which "
        "compresses gm2 and moves f0. With calibration idle, the phase of node B against the 1 mV tone over ten "
        "periods, 50 ms after the step, gives f0 at the load through tan(phase) = Q (f0/f - f/f0), with the model's "
        "Q at code 16. The small-signal error at the found code is the one the search is judged by.",
        "",
        *table(["point", "load (A)", "code", "phase (deg)", "f0 at the load (%)", "small-signal f0 error (%)"],
               after_rows),
    ]
    return write("load_step", "Load steps during and after a search", "make records-load-step", body, misses)


def dac_range(program):
    models = {point: model_at(point).path for point in CORNERS}
    residuals = (0.0, RESIDUAL_3SIGMA_MV, -RESIDUAL_3SIGMA_MV)
    jobs = [((point, target, value), models[point], {"target": target, "residual": f"{value * 1e-3:g}"})
            for point in CORNERS for target in range(32) for value in residuals]
    results = searches(program, jobs)
    rows, misses = [], []
    for target in range(32):
        keys = [(point, target, value) for point in CORNERS for value in residuals]
        rows.append(fill([str(target)], results, keys, misses,
                         lambda key: f"{key[0]}, target {key[1]}, residual {key[2]:+.2f} mV"))
    body = [
        "Both node capacitors of the model were scaled so that the target code's f0 falls on the 1 kHz tone, at the "
        "parameters of each corner from the model bench, with no residual and with the 3 sigma residual of the read "
        "in both signs. Targets 0 to 5 put f0 at code 16 more than 30% above the tone, beyond the fast crossing.",
        "",
        *table(["target", *(f"{point} {label}" for point in CORNERS
                            for label in ("no residual", f"+{RESIDUAL_3SIGMA_MV}", f"-{RESIDUAL_3SIGMA_MV}"))], rows),
    ]
    return write("dac_range", "Tones across the DAC range", "make records-dac-range", body, misses)


def main(argv):
    records = {"spread": spread, "offset": residual, "noise": noise, "load-step": load_step, "dac-range": dac_range}
    if len(argv) != 2 or argv[1] not in records:
        sys.exit(f"usage: python3 tb/records.py {{{','.join(records)}}}")
    records[argv[1]](build())


if __name__ == "__main__":
    main(sys.argv)
