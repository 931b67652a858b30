"""The real-number model of the slice, built with Verilator and run on the block parameters of a corner."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from kawddr import eye, parameters, prbs, waveform

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["parameter_file.sv", "write_path.sv", "pdn.sv", "slice_model.sv"]
BLOCKS = ["driver", "channel", "pdn"]   # the files that the model reads
UI = 625e-12
WRITE_BITS = 64
OFFSETS = [0, 18, 36, 54, 72, 90, 108, 126]   # PRBS7 phase of each DQ, as the model and the pdn bench play it


class ModelError(RuntimeError):
    pass


def build(folder):
    """Verilator executable of the model in folder/verilated, two compile jobs at most."""
    target = Path(folder) / "verilated"
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on the PATH")
    command = ["verilator", "--binary", "-j", "2", "-Wno-fatal", "--top-module", "slice_model",
               "--Mdir", str(target), "-o", "slice_model", *[str(ROOT / "model" / name) for name in SOURCES]]
    done = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / "verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"verilator exited {done.returncode}; see {folder}/verilator.log")
    return target / "slice_model"


def run(folder, executable=None):
    """Figures the model prints, after the loader has checked every parameter file."""
    folder = Path(folder)
    for name in BLOCKS:
        parameters.load_block(folder, name)
    executable = executable or build(folder)
    done = subprocess.run([str(executable), f"+params={folder}"], capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"the model exited {done.returncode}; see {folder}/model.log")
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = ([-+.\deE]+)\s*$", done.stdout):
        figures[name] = float(value)
    figures["sent"] = []
    for lane in range(len(OFFSETS)):
        sent = re.search(rf"(?m)^sent_{lane} =((?: [01])+)\s*$", done.stdout)
        if not sent:
            raise ModelError(f"the model printed no pattern for DQ{lane}; see {folder}/model.log")
        figures["sent"].append([int(bit) for bit in sent.group(1).split()])
    if "first_bit_s" not in figures:
        raise ModelError(f"the model printed no start; see {folder}/model.log")
    return figures


def write_eye(folder, executable=None):
    """Far-end write eye of each DQ on PRBS7 (64 bits; DQ0 as the lane writes it), and the model's other figures."""
    figures = run(folder, executable)
    time, waves = waveform.read_waveform(Path(folder) / "far_end.txt", len(OFFSETS), error=eye.EyeError)
    eyes = []
    for lane, (offset, volts) in enumerate(zip(OFFSETS, waves)):
        sent = [prbs.prbs7(prbs.PERIOD)[(n + offset) % prbs.PERIOD] for n in range(WRITE_BITS)]
        if figures["sent"][lane] != sent:
            raise ModelError(f"the model's pattern on DQ{lane} is not PRBS7 from bit {offset}")

        # the first edge after the idle-high lead lies within a UI of the first bit's start
        middle = 0.5 * (volts.max() + volts.min())
        first = next((index for index, bit in enumerate(sent) if bit == 0), None)
        below = np.nonzero((time > figures["first_bit_s"]) & (volts < middle))[0]
        if first is None or below.size == 0:
            raise ModelError(f"the far end of DQ{lane} never falls")
        start = time[below[0]] - first * UI
        found = eye.measure(time, volts, sent, start, UI)
        eyes.append(eye.measure(time, volts, sent, start + (found.phase_ui - 0.5) * UI, UI))
    return eyes, figures


def eye_error_pct(model, transistors):
    """Model against transistors in percent of the transistor figure, for the lane's comparison."""
    if not (np.isfinite(model) and np.isfinite(transistors)) or transistors == 0:
        raise ModelError(f"cannot compare {model} with {transistors}")
    return 100.0 * abs(model - transistors) / abs(transistors)
