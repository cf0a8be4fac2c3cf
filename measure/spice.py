import os
import re
import subprocess
import sys
from pathlib import Path

POWERUP = Path(__file__).resolve().parents[1] / "benches/powerup.ngs"

# Icarus cannot step back when ngspice rejects a time step, so a time
# reversal in a cosimulation shim is an error like any other.
ERROR = re.compile(r"^\s*(error|fatal)\b|time reversal|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|singular matrix", re.I)

# Every operating point is reached from the power-up seed, so a note that
# ngspice fell back to stepping or to its own transient means a figure would
# come from another solution.
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.I)


def environment(bench):
    """Run folder, kit header, netlist, supply and corner that the sign-off tool hands a command bench."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "vdd", "corner")}
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set; run this bench from the sign-off tool")


def powerup(name):
    """Control lines that make a deck reach its operating point through benches/powerup.ngs.

    They open the deck's .control block, and the deck's supply must ramp with
    the powerup parameter as in the plain decks.
    """
    return f"""if $?seeded
else
  set deck = {name}.sp
  source {POWERUP}
  quit
end
"""


def ramped(level):
    """A source value that rises from zero with the supply while a deck powers up, then holds level."""
    return f"pwl(0 {{{level:.9g} * (1 - powerup)}} 1m {level:.9g})"


def supply(vdd):
    """The powerup parameter and a supply vdd that ramps with it, as a deck's supply lines."""
    return f".param powerup=0\nvdd vdd 0 {ramped(vdd)}"


def failures(log):
    """Lines of an ngspice log that void its run: errors, and any fallback of the operating point."""
    return [line for line in log.splitlines() if ERROR.search(line) or FALLBACK.search(line)]


def run(folder, name, text):
    """One ngspice deck in the run folder: its log, and the first line that voids it or None."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = failures(log) + ([f"exit code {done.returncode}"] if done.returncode else [])
    return log, (errors[0] if errors else None)


def simulate(bench, folder, name, text):
    """One ngspice deck in the run folder; any error or fallback line in its log stops the bench."""
    log, error = run(folder, name, text)
    if error:
        sys.exit(f"{bench}: ngspice failed in {name}: {error}")
    return log


def read_prints(text, names):
    """Values that ngspice's print and meas wrote as 'name = value' lines."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise ValueError(f"the log holds no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[-1]}") from None
    return values


def read_raw(path):
    """Names and values (points by variables) of an ngspice raw file written with filetype=ascii."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path} is not an ngspice ascii raw file") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = [word for line in lines[values_at:] for word in line.split()]
    if len(names) != count or len(numbers) != points * (count + 1):
        raise ValueError(f"{path} holds {len(numbers)} numbers for {points} points of {count} variables")
    try:
        data = [[float(word) for word in numbers[row * (count + 1) + 1:(row + 1) * (count + 1)]] for row in range(points)]
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    for row, index in enumerate(numbers[::count + 1]):
        if index != str(row):
            raise ValueError(f"{path} has point {index} where point {row} belongs")
    return names, data
