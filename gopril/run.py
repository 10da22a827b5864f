"""Running ngspice for the command benches."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    """A simulation that failed or gave nothing to measure."""


def environment():
    """The corner that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    corner = {name[8:].lower(): os.environ[name] for name in names}
    corner["temp"] = os.environ.get("SIGNOFF_TEMP", "27")
    return corner


def fill(template, values):
    """A deck from a template under benches/, with every @KEY@ replaced."""
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise BenchError(f"{template}: a placeholder was left unfilled")
    return text


def ngspice(folder, name, deck):
    """Run one deck in batch mode and fail on any error in its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    print(f"running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {bad[:2]}")
    return log
