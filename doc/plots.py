"""Datasheet plots from the run folders of a sign-off run of signoff/nonexcess.toml."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FixedLocator, NullLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import table  # noqa: E402

CORNERS = {"tt": "tt, 1.2 V, 27 C", "ss_cold": "ss_cold, 1.08 V, 0 C", "ff_hot": "ff_hot, 1.32 V, 70 C"}
SIZE = (6.0, 3.4)
TICKS = [300, 500, 700, 1000, 1500, 2000, 3000]


def hertz(axes):
    """Plain frequency labels on a log axis."""
    axes.xaxis.set_major_locator(FixedLocator(TICKS))
    axes.xaxis.set_minor_locator(NullLocator())
    axes.set_xticklabels([str(tick) for tick in TICKS])


def folder(runs, bench, corner):
    """Run folder of a bench at a corner with no load current, or at the corner alone."""
    for name in (f"{corner}_load_a_0", corner):
        path = runs / bench / name
        if path.is_dir():
            return path
    raise FileNotFoundError(f"no run of {bench} at {corner} under {runs}")


def response(runs, out, bench, file, ticks, title, name):
    """Band-pass magnitude of one channel at the three corners."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        columns = table.read_table(folder(runs, bench, corner) / file, ["frequency", "gain"])
        axes.semilogx(columns["frequency"], 20 * np.log10(columns["gain"]), label=label)
    axes.set_xlim(ticks[0], ticks[-1])
    axes.set_ylim(-10, 25)
    axes.xaxis.set_major_locator(FixedLocator(ticks))
    axes.xaxis.set_minor_locator(NullLocator())
    axes.set_xticklabels([f"{tick // 1000}k" if tick >= 10000 else str(tick) for tick in ticks])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from the shunt (dB)")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / name, dpi=100)


def bandpass(runs, out):
    response(runs, out, "ac", "ac.txt", TICKS, "Band-pass response at code 16, extracted core", "bandpass.png")


def bandpass10k(runs, out):
    response(runs, out, "ac10k", "ac10k.txt", [3000, 5000, 7000, 10000, 15000, 20000, 30000],
             "10 kHz channel at code 16, schematic core", "bandpass10k.png")


def temperature(runs, out):
    """Both centres at code 16 against temperature, from the runs of make temperature."""
    points, centres = [], {"f0_1k_hz": [], "f0_hz": []}
    for path in sorted(runs.iterdir(), key=lambda path: float(path.name)):
        log = next((path / "spec/ac10k").glob("tt_load_a_0*/post.log"))
        printed = dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line)
        points.append(float(path.name))
        for name in centres:
            centres[name].append(float(printed[name]))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(points, 100 * (np.array(centres["f0_1k_hz"]) / 1000 - 1), "o-", label="1 kHz channel")
    axes.plot(points, 100 * (np.array(centres["f0_hz"]) / 10000 - 1), "s--", label="10 kHz channel")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("centre against its tone (%)")
    axes.set_title("Centres at code 16 with a constant 50 nA reference, tt, 1.2 V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "temperature.png", dpi=100)


def calibration(runs, out):
    columns = table.read_table(folder(runs, "cal", "tt") / "trajectory.txt",
                               ["time", "d4", "d3", "d2", "d1", "d0", "cmp_en", "clamp", "node_b"])
    vdd = max(columns["d4"].max(), columns["cmp_en"].max())
    code = sum((columns[f"d{bit}"] > vdd / 2) * (1 << bit) for bit in range(5))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    top.step(1e3 * columns["time"], code, where="post")
    top.set_ylabel("code")
    top.set_ylim(-1, 32)
    top.set_title("Calibration search at tt, whole channel in d_cosim")
    top.grid(True, alpha=0.3)
    bottom.plot(1e3 * columns["time"], 1e3 * columns["node_b"], linewidth=0.5)

    # reads, from each fall of clamp to its rise, while the comparator is on
    reading = (columns["clamp"] < vdd / 2) & (columns["cmp_en"] > vdd / 2)
    edges = np.flatnonzero(np.diff(reading.astype(int)))
    for start, end in zip(edges[::2], edges[1::2]):
        bottom.axvspan(1e3 * columns["time"][start], 1e3 * columns["time"][end], color="tab:orange", alpha=0.3, linewidth=0)
    bottom.set_ylabel("node B (mV), reads shaded")
    bottom.set_xlabel("time (ms)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "calibration.png", dpi=100)


def model(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        columns = table.read_table(folder(runs, "model", corner) / "compare.txt", ["frequency", "model_db", "transistor_db"])
        line, = axes.semilogx(columns["frequency"], columns["transistor_db"], label=f"transistors, {corner}")
        axes.semilogx(columns["frequency"], columns["model_db"], "o", markersize=3, color=line.get_color(),
                      label=f"model, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from the shunt (dB)")
    axes.set_xlim(480, 2100)
    hertz(axes)
    axes.set_title("SystemVerilog model against the transistors, code 16")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "model.png", dpi=100)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plots.py RUNS OUT [TEMPERATURE_RUNS], where RUNS is build/signoff/nonexcess/spec of a"
                 " sign-off run and TEMPERATURE_RUNS is build/temperature of make temperature")
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    for plot in (bandpass, bandpass10k, calibration, model):
        plot(runs, out)
    if len(sys.argv) == 4:
        temperature(Path(sys.argv[3]), out)
