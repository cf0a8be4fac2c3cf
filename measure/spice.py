import os
import re
import subprocess
import sys

# Icarus cannot step back when ngspice rejects a time step, so a time
# reversal in a cosimulation shim is an error like any other.
ERROR = re.compile(r"^\s*(error|fatal)\b|time reversal|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|singular matrix", re.I)


def environment(bench):
    """Run folder, kit header, netlist, supply and corner that the sign-off tool hands a command bench."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "vdd", "corner")}
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set; run this bench from the sign-off tool")


def simulate(bench, folder, name, text):
    """One ngspice deck in the run folder; any error line in its log stops the bench."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode or errors:
        sys.exit(f"{bench}: ngspice failed in {name}: {(errors or [f'exit code {done.returncode}'])[0]}")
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
