import importlib
import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from kawddr import delay_code, eye, prbs, read_budget, read_timing, spice
from kawddr.waveform import WaveformError

UI = 625e-12
REFERENCE_OHM = 240
LATENCY = 6                 # clk_ser cycles, the LATENCY register at reset
PREAMBLE_UI = 4             # static part of the DRAM bench's read preamble, toggles follow
POSTAMBLE_UI = 3            # the DRAM bench then turns its strobe driver off
# The bound that the routed logic must hold from the dqs_rcv port to its sampling flop plus the gate flop to
# rcv_en; the routed figure is about 1.2 ns at slow today, so the flow must bring it under.
ROUND_TRIP = 1.0e-9
DAC_SPAN = 0.44             # of VDDQ over the 63 steps of the loop model's Vref DAC
COARSE_SETTINGS = 2         # rx_dqs has one coarse bit
CLK_WORD = 10e-9
WAIT_MARGIN = 1.25          # read centring's Vref waits over the DAC's settling at the corner

BENCHES = spice.ROOT / "benches"
MODELS = [spice.ROOT / "model" / "loop" / name for name in ("loop_pkg.sv", "zq_replica.sv", "read_path.sv")]
BENCH = BENCHES / "logic" / "tb_logic.sv"
RTL = spice.ROOT / "rtl"

NUMBER = r"[-+]?\d+(?:\.\d+)?"
LINES = {
    "zq codes:": (r"zq codes: pull-up (\d+), pull-down (\d+), time-out ([01])", ("pu_code", "pd_code", "timeout")),
    "zq model passes:": (r"zq model passes: pull-up (-?\d+) and (-?\d+), pull-down (-?\d+) and (-?\d+)",
                         ("pu_direct", "pu_swapped", "pd_direct", "pd_swapped")),
    "trained:": (r"trained: vref (\d+), coarse (\d+), fine (\d+), alignment (\d+), closed ([01])",
                 ("vref_code", "coarse", "delay_code", "alignment", "closed")),
    "read gate:": (rf"read gate: receiver enable ({NUMBER}) ps, divider release ({NUMBER}) ps, "
                   rf"first strobe edge ({NUMBER}) ps after the read command", ("enable_ps", "release_ps", "edge_ps")),
    "read sequence:": (rf"read sequence: odt_en ({NUMBER}) to ({NUMBER}) ps, preamp_en ({NUMBER}) to ({NUMBER}) ps, "
                       rf"rcv_en ({NUMBER}) to ({NUMBER}) ps, div_rst low ({NUMBER}) to ({NUMBER}) ps, "
                       rf"flush_en ({NUMBER}) to ({NUMBER}) ps after the read command; "
                       rf"drive_en falls ({NUMBER}) ps after the clk_ser edge of the last write byte",
                       ("odt_on_ps", "odt_off_ps", "preamp_on_ps", "preamp_off_ps", "enable_ps", "disable_ps",
                        "release_ps", "reset_ps", "flush_on_ps", "flush_off_ps", "drive_off_ps")),
    "result ": (r"result (\S+) checks=(\d+) failures=(\d+) zq_timeouts=(\d+)",
                ("case", "checks", "failures", "zq_timeouts")),
}


# The read sequence runs on ck800 in steps of one UI, so each of its times is a whole number of UI.
WHOLE_UI = {"read sequence:"}


class TrainingError(spice.SimulationError):
    pass


def bench(name):
    """A bench module whose block runs training reuses."""
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    return importlib.import_module(name)


# LOGIC BENCH

def build(folder):
    """Verilator build of tb_logic with the loop models and the logic, two jobs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilator = shutil.which("verilator")
    if verilator is None:
        raise TrainingError("verilator is not installed")
    command = [verilator, "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--timescale", "1ps/1ps", "--Mdir", str(folder / "obj"), "-o", "tb_logic", "--top-module", "tb_logic"]
    sources = MODELS + sorted((spice.ROOT / "rtl").glob("*.sv")) + [BENCH]
    done = subprocess.run(command + [str(path) for path in sources], cwd=spice.ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    simulator = folder / "obj" / "tb_logic"
    if done.returncode != 0 or not simulator.exists():
        raise TrainingError(f"Verilator build failed, see {folder / 'build.log'}")
    return simulator


def run_case(simulator, case):
    """Output of tb_logic on one case file; a non-zero exit is an error."""
    case = Path(case)
    done = subprocess.run([str(simulator), f"+case={case}"], cwd=case.parent, capture_output=True, text=True)
    log = case.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TrainingError(f"tb_logic exited {done.returncode} on {case.name}, see {log}")
    return done.stdout


def parse(text, wanted):
    """Values of the wanted output lines, each present once and whole, from a run with no failed check.

    A ZQ time-out is an error too.
    """
    failed = [line for line in text.splitlines() if line.startswith("check FAIL")]
    found = {}
    for prefix in list(wanted) + ["result "]:
        pattern, names = LINES[prefix]
        lines = [line.strip() for line in text.splitlines() if line.startswith(prefix)]
        if len(lines) != 1:
            raise TrainingError(f"tb_logic printed {len(lines)} lines starting '{prefix.strip()}', not one")
        match = re.fullmatch(pattern, lines[0])
        if match is None:
            raise TrainingError(f"tb_logic printed an unreadable line: {lines[0]}")
        for name, word in zip(names, match.groups()):
            found[name] = word if name == "case" else (float(word) if "." in word else int(word))
            steps = found[name] / (UI * 1e12) if prefix in WHOLE_UI else 0
            if abs(steps - round(steps)) > 1e-6:
                raise TrainingError(f"tb_logic printed {name.removesuffix('_ps')} at {found[name]} ps, "
                                    f"not a whole number of UI")
    if failed or found["failures"] != 0 or found["checks"] == 0:
        raise TrainingError(f"tb_logic case {found['case']}: {found['failures']} of {found['checks']} checks "
                            f"failed{': ' + failed[0] if failed else ''}")
    if found.get("timeout"):
        raise TrainingError("the ZQ calibration timed out on the loop model")
    return found


# LOGIC PARAMETERS

def rtl_parameter(name, file):
    """An integer localparam of the logic, declared once in the file."""
    path = RTL / file
    found = re.findall(rf"(?m)^\s*localparam int {name} = (\d+);", path.read_text() if path.exists() else "")
    if len(found) != 1:
        raise TrainingError(f"{path} declares {name} {len(found)} times, not once")
    return int(found[0])


def largest_alignment():
    """The largest bit alignment (UI) that read centring can pick."""
    return rtl_parameter("LARGEST_ALIGNMENT", "phy_ctrl.sv")


def read_toggles():
    """Strobe edges of the DRAM's read preamble ahead of its first data bit, one a UI, at least
    largest_alignment()."""
    return rtl_parameter("READ_TOGGLES", "phy_ctrl.sv")


def vref_waits():
    """Read centring's waits (s) after its largest Vref steps and after a row step."""
    return (CLK_WORD * rtl_parameter("VREF_JUMP_WAIT", "read_centring.sv"),
            CLK_WORD * rtl_parameter("VREF_ROW_WAIT", "read_centring.sv"))


def check_waits(jump, row):
    """The logic's Vref waits must cover the DAC's settling at this corner with margin."""
    for what, settling, wait in zip(("largest step", "row step"), (jump, row), vref_waits()):
        if not WAIT_MARGIN * settling <= wait:
            raise TrainingError(f"read centring waits {wait * 1e6:.1f} us after a Vref {what}, the DAC settles in "
                                f"{settling * 1e6:.1f} us and needs {WAIT_MARGIN * settling * 1e6:.1f} us with margin")


# CASE FILES

def write_case(path, name, kind, items):
    """A loop-model case: its name and kind, then one key and value a line, numbers finite."""
    lines = [f"case {name}", f"kind {kind}"]
    for key, value in items.items():
        if isinstance(value, str):
            text = value
        elif isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
            text = f"{value:.6g}"
        else:
            raise TrainingError(f"case {name}: {key} = {value!r} is not a finite number")
        if len(key.split()) != 1 or len(text.split()) != 1:
            raise TrainingError(f"case {name}: '{key} {text}' is not one key and one value")
        lines.append(f"{key} {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_legs(path, up, down, source):
    """Leg table of one slice, pull-up and pull-down ohm for each code, under a line naming its run."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.shape != down.shape or up.ndim != 1 or up.size not in (64, 128) or not np.all(np.isfinite(up + down)):
        raise TrainingError(f"leg tables of {up.size} and {down.size} codes are not one finite table of 64 or 128")
    lines = [f"# tx_slice legs at VDDQ/2 in ohm, code, pull-up, pull-down: {source}"]
    lines += [f"leg {code} {up[code]:.2f} {down[code]:.2f}" for code in range(up.size)]
    Path(path).write_text("\n".join(lines) + "\n")


# CODES

def write_settling(path, cell, source):
    """Step-response table of zq_comparator, one line an edge, chop state and overdrive, under a line naming its run."""
    lines = [f"# zq_comparator settling, edge, chop, overdrive past the trip point in mV, ns: {source}"]
    for chop, table in enumerate(cell["settle_ns"]):
        for (rising, overdrive), time_ns in sorted(table.items(), key=lambda item: (not item[0][0], item[0][1])):
            if not (math.isfinite(time_ns) and time_ns > 0):
                raise TrainingError(f"settling time {time_ns!r} ns is not a positive number")
            lines.append(f"settle {'rise' if rising else 'fall'} {chop} {overdrive:g} {time_ns:.1f}")
    Path(path).write_text("\n".join(lines) + "\n")


def zq_wait_ns():
    """Time from a code step of zq_cal to the comparator sample that decides it: SETTLE - 1 clk_word cycles.

    The sample reaches the decision through two synchroniser flip-flops, a cycle after the count ends.
    """
    found = re.search(r"parameter\s+int\s+SETTLE\s*=\s*(\d+)", (spice.ROOT / "rtl" / "zq_cal.sv").read_text())
    if not found:
        raise TrainingError("rtl/zq_cal.sv does not set SETTLE")
    return (int(found.group(1)) - 1) * CLK_WORD * 1e9


def zq_codes(simulator, up, down, where, cell=None):
    """Pull-up and pull-down codes of zq_cal on the replica model with these legs at the corner."""
    found = zq_search(simulator, up, down, where, cell)
    return found["pu_code"], found["pd_code"]


def zq_search(simulator, up, down, where, cell=None, inner_pu_code=None):
    """Codes of zq_cal on the replica model with these legs at the corner, and the model's code in each pass.

    The model's comparator trips at the cell's own trip point in each chop state and settles as the cell's step
    responses at the corner do, which benches/zq.py measures when cell is not given. With inner_pu_code the
    model's pull-down search runs against that pull-up code instead of the one the logic found.
    """
    if cell is None:
        cell = bench("zq").comparator()
    folder = where["dir"]
    legs = folder / "train_legs.txt"
    write_legs(legs, up, down, f"tx_slice sweep of this run at {where['name']}")
    settling = folder / "train_settling.txt"
    write_settling(settling, cell, f"zq_comparator steps of this run at {where['name']}")
    items = {"legs": str(legs), "settling": str(settling), "vddq_v": where["vddq"], "reference": REFERENCE_OHM,
             "offset_mv": cell["offset_mv"][0], "offset_chopped_mv": cell["offset_mv"][1]}
    if inner_pu_code is not None:
        items["inner_pu_code"] = inner_pu_code
    case = folder / "train_zq.txt"
    write_case(case, "train_zq", "zq", {**items, "expect": "calibrate"})
    return parse(run_case(simulator, case), ["zq codes:", "zq model passes:"])


def corner_zq(where):
    """ZQ codes of the logic at this corner, with the slice sweep whose legs they were found on."""
    zq = bench("zq")
    up, down = zq.sweep()
    pu_code, pd_code = zq_codes(build(where["dir"] / "logic"), up, down, where)
    return pu_code, pd_code, up, down


def read_window(channel, fine_step, dac_lsb, path_delay):
    """Read eye edges (s) at the sampler inputs and height (V) from the channel pulse and the budget.

    The edges count from the DQ edge at the pad and include path_delay, the DQ path's delay from the pad
    through rx_preamp to the samplers.

    The DRAM edge, ISI, sampler aperture and offset, the fine step and the Vref step close the eye as in the
    model bench. Strobe PSIJ, strobe duty-cycle distortion and VDDQ noise on the threshold are left out,
    since they need the model's supply and PSIJ runs; they close the eye symmetrically and do not move its
    centre.
    """
    model = bench("model")
    step = channel["step_s"]
    ramp = int(round(model.DRAM_EDGE / step))
    pulse = np.convolve(channel["pulse"], np.ones(ramp) / ramp)
    bits = prbs.prbs7(prbs.PERIOD + 8)
    time, wave = read_budget.pattern_wave(pulse, step, bits, UI)
    middle = 0.5 * (channel["high_v"] - channel["low_v"])
    isi, instants = read_budget.crossing_spread(time, wave, middle, UI, 4 * UI, (len(bits) - 2) * UI)
    slew = read_budget.edge_slew(time, wave, middle, instants)
    terms = {
        "channel ISI (PRBS7)": isi,
        "sampler aperture": 2 * read_budget.voltage_to_time(model.SAMPLER_INPUT, slew),
        "sampler offset": 2 * read_budget.voltage_to_time(model.OFFSET_SIGMAS * model.OFFSET_SIGMA, slew),
        "delay step": fine_step,
        "Vref step": read_budget.voltage_to_time(dac_lsb, slew),
    }
    _, closure = read_budget.read_eye(terms, model.DQS_JITTER, UI, model.BER)

    # bit k's pulse starts k UI after bit 0's, which crosses the middle first at `arrival`
    arrival = time[np.argmax(pulse > middle)]
    skip = 8
    found = eye.measure(time, wave, bits[skip:-skip], arrival + skip * UI, UI)
    return path_delay + closure / 2, path_delay + UI - closure / 2, 1e-3 * found.height_mv


def lane_codes(where):
    """Codes that the logic finds on its loop models, built from transistor runs of the blocks at this corner.

    Returns pu_code, pd_code, vref_code, delay_code (the fine code, row and column as kawddr.delay_code
    maps it), coarse, alignment (UI, 0 to largest_alignment), the lowest clk_rise pulse and the lost and
    shrunk pulses of the strobe deck at codes 0 and 127, and the read sequence of a read at these codes.
    Each time of the sequence is a whole number of UI after the clk_ser and ck800 rising edge that takes the
    read command: odt_on_s and odt_off_s, preamp_on_s and preamp_off_s, enable_s and disable_s (the receiver
    enable), release_s and reset_s (the divider reset's fall and rise), flush_on_s and flush_off_s.
    drive_off_s is the fall of drive_en after the clk_ser edge that presents the last byte of a write.
    These are the times at the logic's outputs. round_trip_s (ROUND_TRIP) is the bound on the routed round
    trip, which the lane adds to the receiver enable's rise and fall.

    first_edge_s is the first strobe edge at the pad after the same command edge. The first data bit comes
    (latency - 1) clk_ser cycles plus flight_s after that edge, flight_s being the time from the DRAM's drive
    to the pad. The read preamble is PREAMBLE_UI of static low and then read_toggles strobe edges, one a UI
    and the first a rising edge, ahead of bit 0. The postamble is POSTAMBLE_UI of low, after which the DRAM
    turns its strobe driver off. At alignment a, delayed edge j samples data bit j + a - read_toggles, so
    every bit of the burst has its edge. dq_path_delay_s is the DQ path's delay from the pad to the
    samplers, which the read eye includes, and vref_settle_s and vref_row_settle_s the DAC's settling after
    the largest Vref step and after a row step.
    """
    zq, lane, delay, model = (bench(name) for name in ("zq", "lane", "delay", "model"))
    folder, vdd, vddq = where["dir"], where["vdd"], where["vddq"]
    simulator = build(folder / "logic")

    # ZQ
    up, down = zq.sweep()
    pu_code, pd_code = zq_codes(simulator, up, down, where)

    # READ LEVELS AND VREF DAC
    # The taps come from the log of the lane's Vref deck, which prints all 64, rather than from a second run.
    old_vref, low = lane.sweep_vref(pu_code, vddq)
    taps = dac_taps(folder / "lane_vref.log")
    if np.any(np.diff(taps) <= 0):
        raise TrainingError("the Vref DAC taps do not rise with the code")
    centre = 0.5 * (vddq + low)
    if not taps[0] < centre < taps[-1]:
        raise TrainingError(f"the read levels' centre {centre:.3f} V lies outside the DAC's "
                            f"{taps[0]:.3f} to {taps[-1]:.3f} V")
    fractional = float(np.interp(centre, taps, np.arange(taps.size)))
    dac_lsb = (taps[-1] - taps[0]) / (taps.size - 1)

    # VREF SETTLING AND THE DQ PATH
    try:
        settle_jump, settle_row, _ = read_timing.vref_settling("train_vref_settling")
        path_delay, _, _ = read_timing.dq_path_delay(centre, "train_dq_path")
    except WaveformError as error:
        raise TrainingError(f"read timing: {error}") from None
    check_waits(settle_jump, settle_row)

    # STROBE PATH
    # The coarse runs take three cycles after the warm-up, which the slowest setting at ss needs to clear the line.
    try:
        delays, flight, lowest, counts = lane.strobe_delays([0, delay_code.LARGEST], vdd, centre, "train_strobe")
        ends = [delay.measure([0], [3], f"train_coarse_{setting}", coarse=setting)
                for setting in range(COARSE_SETTINGS)]
    except WaveformError as error:
        raise TrainingError(f"strobe delay: {error}") from None
    if counts["lost"]:
        raise TrainingError(f"the strobe deck lost {counts['lost']} clk_rise pulses")
    insertion, fine_step = delays[0], (delays[1] - delays[0]) / delay_code.LARGEST
    coarse_step = np.mean(ends[1][:2]) - np.mean(ends[0][:2])

    # READ EYE
    channel = model.channel_block(folder, vddq, dram_ohm())
    try:
        left, right, height = read_window(channel, fine_step, dac_lsb, path_delay)
    except (WaveformError, read_budget.BudgetError) as error:
        raise TrainingError(f"read eye: {error}") from None

    items = {"vddq_v": vddq, "latency": LATENCY, "flight_ps": 1e12 * flight, "preamble_ui": PREAMBLE_UI,
             "preamble_toggle_ui": read_toggles(), "postamble_ui": POSTAMBLE_UI, "round_trip_ps": 1e12 * ROUND_TRIP,
             "insertion_ps": 1e12 * insertion, "fine_step_ps": 1e12 * fine_step,
             "coarse_ps": 1e12 * coarse_step, "eye_left_ps": 1e12 * left, "eye_right_ps": 1e12 * right,
             "eye_centre_mv": 1e3 * vddq * (0.5 + fractional * DAC_SPAN / 63),
             "eye_height_mv": 1e3 * height * (vddq * DAC_SPAN / 63) / dac_lsb, "vref_settle_ns": 1e9 * settle_jump}
    case = folder / "train_read.txt"
    write_case(case, "train_read", "train", items)
    found = parse(run_case(simulator, case), ["trained:", "read gate:", "read sequence:"])
    if found["coarse"] >= COARSE_SETTINGS:
        raise TrainingError(f"read centring chose coarse setting {found['coarse']}, which rx_dqs does not have")

    codes = {"pu_code": pu_code, "pd_code": pd_code, "vref_code": found["vref_code"],
             "delay_code": found["delay_code"], "coarse": found["coarse"], "alignment": found["alignment"],
             "first_edge_s": 1e-12 * found["edge_ps"], "flight_s": float(flight), "latency": LATENCY,
             "strobe_pulse_min_v": float(lowest), "strobe_lost_pulses": counts["lost"],
             "strobe_shrunk_pulses": counts["shrunk"], "largest_alignment": largest_alignment(),
             "read_toggles": read_toggles(), "round_trip_s": ROUND_TRIP,
             "dq_path_delay_s": float(path_delay), "vref_settle_s": float(settle_jump),
             "vref_row_settle_s": float(settle_row)}
    codes.update({name.replace("_ps", "_s"): 1e-12 * found[name] for name in LINES["read sequence:"][1]})
    print(f"training at {where['name']}: " + ", ".join(f"{key} {value:.4g}" for key, value in items.items()))
    print(f"training codes: pull-up {pu_code}, pull-down {pd_code}, vref {codes['vref_code']} (nearest tap "
          f"{old_vref}), coarse {codes['coarse']}, fine {codes['delay_code']}, alignment {codes['alignment']}, "
          f"{'closed' if found['closed'] else 'clipped'} run; receiver enable {found['enable_ps']:.0f} ps, "
          f"divider release {found['release_ps']:.0f} ps, first strobe edge {found['edge_ps']:.0f} ps after the "
          f"read command", flush=True)
    print("training read sequence, UI after the read command: " + ", ".join(
        f"{name.removesuffix('_ps')} {found[name] / (UI * 1e12):.0f}" for name in LINES["read sequence:"][1][:-1])
        + f"; drive_en falls {found['drive_off_ps'] / (UI * 1e12):.0f} UI after the last write byte's clk_ser edge",
        flush=True)
    return codes


def dac_taps(log):
    """The 64 rx_vref_dac levels that the Vref sweep deck prints as vrefK = value."""
    log = Path(log)
    found = {int(code): float(value) for code, value in
             re.findall(rf"(?m)^vref(\d+) = ({NUMBER}(?:[eE][-+]?\d+)?)\s*$", log.read_text() if log.exists() else "")}
    if sorted(found) != list(range(64)) or not all(math.isfinite(value) for value in found.values()):
        raise TrainingError(f"{log} does not hold the 64 Vref DAC levels")
    return np.array([found[code] for code in range(64)])


def dram_ohm():
    """Drive resistance of the DRAM's DQ driver in the DRAM bench."""
    found = re.search(r"(?m)^\.subckt dram_dq .*\brdrive=([\d.]+)", (spice.ROOT / "spice" / "dram.sp").read_text())
    if not found:
        raise TrainingError("spice/dram.sp does not set the DRAM driver's resistance")
    return float(found.group(1))


def main():
    where = spice.corner()
    codes = lane_codes(where)
    for name in ("pu_code", "pd_code", "vref_code", "delay_code", "coarse", "alignment", "largest_alignment",
                 "read_toggles"):
        spice.report(name, codes[name])
    spice.report("round_trip_ps", 1e12 * codes["round_trip_s"])
    spice.report("dq_path_delay_ps", 1e12 * codes["dq_path_delay_s"])
    spice.report("vref_settle_ns", 1e9 * codes["vref_settle_s"])
    spice.report("vref_row_settle_ns", 1e9 * codes["vref_row_settle_s"])
    for name in ("odt_on", "odt_off", "enable", "disable", "release", "reset", "first_edge"):
        spice.report(f"{name}_ps", 1e12 * codes[f"{name}_s"], digits=6)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    spice.report("cpu_s", sum(part.ru_utime + part.ru_stime for part in usage))


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"training failed: {error}", file=sys.stderr)
        sys.exit(1)
