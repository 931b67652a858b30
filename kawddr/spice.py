import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff runs this bench at."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddq": float(os.environ.get("SIGNOFF_VDDQ", os.environ["SIGNOFF_VDD"])),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run the bench through signoff sim") from None


def deck(title, *parts, includes=()):
    """A deck that loads the corner's models, the leaf cells and the hand-written levels above them."""
    where = corner()
    lines = [f"* {title}", f".include {where['header']}", f".include {where['netlist']}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in includes]
    lines += list(parts)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(text, name, folder=None):
    """Run one deck in batch mode and return its measures, failing on any error or failed measure."""
    folder = Path(folder or corner()["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {path}; see {log}")
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "failed" in line.lower() and "meas" in line.lower()]
    if errors:
        raise SimulationError(f"{path.name}: {errors[0].strip()}")
    values = {}
    for key, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})", output):
        values[key.lower()] = float(value)
    return values


def run_side_by_side(jobs, workers=3):
    """Run independent decks, each (text, name), as separate one-thread ngspice processes in folders of their own
    under the run folder, at most `workers` at once; the measures of each in order. Every deck runs to its end
    before the first failure is raised."""
    jobs = list(jobs)
    if not jobs or workers < 1:
        raise SimulationError(f"{len(jobs)} decks on {workers} workers")
    base = Path(corner()["dir"])
    with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(run, text, name, base / name) for text, name in jobs]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except SimulationError as error:
                outcomes.append(error)
    for outcome in outcomes:
        if isinstance(outcome, SimulationError):
            raise outcome
    return outcomes


def side_by_side(jobs, workers):
    """run_side_by_side, printing the decks and the wall time that they took together."""
    began = monotonic()
    outcomes = run_side_by_side(jobs, workers)
    print(f"{', '.join(name for _, name in jobs)} side by side on {workers} workers: "
          f"{monotonic() - began:.0f} s of wall time", flush=True)
    return outcomes


def deck_folder(name):
    """Folder of a deck that ran side by side."""
    return Path(corner()["dir"]) / name


def require(values, *names):
    """The named measures, each present and finite."""
    missing = [name for name in names if name.lower() not in values or not math.isfinite(values[name.lower()])]
    if missing:
        raise SimulationError(f"measures missing or not finite: {', '.join(missing)}")
    return [values[name.lower()] for name in names]


def read_columns(path, count):
    """Columns of a wrdata file: ngspice writes a time column before each vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise SimulationError(f"{path} holds {table.shape[1]} columns, not {2 * count}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def report(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise SimulationError(f"figure {name} is not a finite number")
    print(f"{name} = {value:.{digits}g}", flush=True)
