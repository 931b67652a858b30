import csv
import resource
import sys
import time as clock

import numpy as np

from kawddr import dram, read_timing, training
from kawddr.delay_code import LARGEST, NODES, bounded_codes, levels
from kawddr.netlist import NetlistError, inner_net
from kawddr.spice import SimulationError, corner, deck, read_columns, report, run, run_side_by_side
from kawddr.strobe_delay import (MeasurementError, centre_margin, coarse_sweep, crossings, delay_at, figures,
                                 first_excursions, first_pulses, nearest_code, paired_delays)

UI = 625e-12
PERIOD = 2 * UI
EDGE = 40e-12
FIRST = 200e-12     # first rising crossing of DQS
WARM = 4            # cycles before the first measured code, so floating bottom plates settle
GROUP = 64          # codes per transient run
STEP = 10e-12       # fixed maximum step: at 20 ps every delay moves by 3 to 4 ps
RELTOL = 3e-3       # Newton tolerance: fewer iterations a time point, delays move by under 0.01 ps
AHEAD = 450e-12     # code change ahead of the measured rising crossing, so a new cap's plate has discharged
MARGIN = 150e-12
SAMPLERS = 8        # rise and fall samplers of the byte on each strobe
DEMULTIPLEXERS = 8  # demultiplexers of the byte on each divider output pair
LINE = "xstrobe.xline"
WORKERS = 2         # decks at once, one ngspice thread each

BITS = list(levels(0))

# read preamble behind the channel, a burst for each code: code 0 takes the first pulse after the gate
# opens, which leaves clk_rise narrowest, and the top code at each setting bounds every code's height
PREAMBLE_CODES = [(0, 0), (LARGEST, 0), (LARGEST, 1)]
BURST_UI = 14       # preamble 2 UI, two strobe pulses, then low until the pulses have left the line
READ_AT = 1e-9      # DRAM driver on: DQS_t low, DQS_c high, the static part of the preamble
GATE_AT = 2.3e-9    # read gate opens in the static preamble, after the bus idled with the gate closed


def line_nodes():
    """The line's nodes n1 to n16 as the simulated netlist names them, from the schematic or the layout."""
    text = corner()["netlist"].read_text()
    try:
        return [f"{LINE}.{inner_net(text, 'dqs_delay_line', f'n{node}')}" for node in range(1, NODES + 1)]
    except NetlistError as failure:
        raise SimulationError(str(failure)) from None


def window_starts(windows):
    """Measured rising crossing of DQS in each window."""
    cycles = WARM + np.concatenate([[0], np.cumsum(windows)])
    return FIRST + cycles * PERIOD


def code_sources(codes, starts):
    """PWL code levels through the logic's output resistance, one code each window."""
    parts = []
    for bit in BITS:
        points = [f"0 {{{levels(codes[0])[bit]}*vdd}}"]
        for index, code in enumerate(codes[1:], start=1):
            change = starts[index] - AHEAD
            before = levels(codes[index - 1])[bit]
            points.append(f"{change:.5e} {{{before}*vdd}} {change + EDGE:.5e} {{{levels(code)[bit]}*vdd}}")
        parts.append(f"V{bit} {bit}_source 0 PWL({' '.join(points)})")
        parts.append(f"R{bit} {bit}_source {bit} 1k")
    return parts


def dqs_drive():
    """DQS from the DRAM driver (40 ohm) against the 60 ohm ODT, as its Thevenin equivalent, into pad and ESD."""
    delay = FIRST - EDGE / 2
    return [
        f"Vdqs_t dqs_t_source 0 PULSE({{0.4*vddq}} {{vddq}} {delay:.5e} {EDGE} {EDGE} {UI - EDGE} {PERIOD})",
        f"Vdqs_c dqs_c_source 0 PULSE({{vddq}} {{0.4*vddq}} {delay:.5e} {EDGE} {EDGE} {UI - EDGE} {PERIOD})",
        "Rdqs_t dqs_t_source dqs_t 24",
        "Rdqs_c dqs_c_source dqs_c 24",
        "Cpad_t dqs_t 0 200f",
        "Cpad_c dqs_c 0 200f",
    ]


def strobe_controls():
    """flush_en low and the byte's ck800 running, its rising edges at the DQS_t rising crossings."""
    return [
        "Rflush flush_en vss 1k",
        f"Vck800 ck800_source 0 PULSE(0 {{vdd}} {FIRST - EDGE / 2:.5e} {EDGE} {EDGE} {UI - EDGE} {PERIOD})",
        "Rck800 ck800_source ck800 100",
    ]


def lane_load():
    """The byte's samplers on each strobe and its demultiplexers on the divider outputs."""
    return [
        "Vdata data_source 0 {0.72*vddq}",
        "Rdata data_source data 27",
        "Vref vref_source 0 {0.7*vddq}",
        "Rref vref_source vref 8k",
        f"Xrise data vref clk_rise rise_p rise_n vdd vss rx_sampler m={SAMPLERS}",
        f"Xfall data vref clk_fall fall_p fall_n vdd vss rx_sampler m={SAMPLERS}",

        # the rise demultiplexers run on the fall divider and the fall ones on the rise divider
        f"Xdemux_rise rise_p ck2_fall ck4_fall qr3 qr2 qr1 qr0 vdd vss rx_demux m={DEMULTIPLEXERS}",
        f"Xdemux_fall fall_p ck2_rise ck4_rise qf3 qf2 qf1 qf0 vdd vss rx_demux m={DEMULTIPLEXERS}",
    ]


def strobe_deck(codes, starts, data, coarse=0):
    # the run ends at the next code change plus AHEAD: the last window's edges have left the line
    # by then, and a late one is still seen by the check in measure
    stop = starts[-1]
    vectors = f"v(dqs_t) v(dqs_c) v(clk_rise) v(clk_fall) v({line_nodes()[-1]})"  # the only ones kept and read
    parts = [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",

        *dqs_drive(),

        "Ven en_source 0 {vdd}",
        "Ren en_source en 1k",
        "Vrst rst_source 0 0",
        "Rrst rst_source rst 1k",
        f"Vcoarse coarse_source 0 {{{coarse}*vdd}}",
        "Rcoarse coarse_source coarse 1k",
        *code_sources(codes, starts),

        *strobe_controls(),
        "Xstrobe dqs_t dqs_c en flush_en ck800 coarse " + " ".join(BITS)
        + " rst clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall vdd vss rx_dqs",
        *lane_load(),

        f".options klu reltol={RELTOL}",
        ".control",
        "set numdgt=15",
        f"save {vectors}",
        f"tran {STEP} {stop:.5e} 0 {STEP}",
        f"wrdata {data} {vectors}",
        ".endc",
    ]
    return deck("DQS strobe path: receiver, delay line, divider and sampler load", *parts, includes=("rx_dqs.sp",))


def strobe_job(codes, windows, name, coarse=0):
    """A strobe deck and its name, to run in a folder of its own."""
    return strobe_deck(codes, window_starts(windows), f"{name}.data", coarse), name


def measure(codes, windows, name, coarse=0):
    """Rise and fall delay of each code, and the delay from DQS to the last loaded node of the line."""
    run(*strobe_job(codes, windows, name, coarse))
    return strobe_delays(codes, windows, corner()["dir"] / f"{name}.data")


def strobe_delays(codes, windows, data):
    """Rise and fall delay of each code, and the delay to the last loaded node, from a strobe deck's data."""
    where = corner()
    starts = window_starts(windows)
    time, (true, complement, clk_rise, clk_fall, node) = read_columns(data, 5)
    differential = true - complement
    half = where["vdd"] / 2

    rising_in = crossings(time, differential, 0.0, True)
    falling_in = crossings(time, differential, 0.0, False)
    rise_edges, rise = paired_delays(rising_in, crossings(time, clk_rise, half, True), 3 * PERIOD)
    fall_edges, fall = paired_delays(falling_in, crossings(time, clk_fall, half, True), 3 * PERIOD)
    node_edges, node_delay = paired_delays(falling_in, crossings(time, node, half, False), 3 * PERIOD)

    early = starts[:-1] - PERIOD / 4
    rise_at = delay_at(early, rise_edges, rise)
    fall_at = delay_at(early + UI, fall_edges, fall)

    # the falling edge of each window must have left the loaded nodes before the next code change
    through = delay_at(early + UI, node_edges, node_delay)
    entered = delay_at(early + UI, node_edges, node_edges)
    late = [code for code, end, change in zip(codes, entered + through, starts[1:] - AHEAD) if end >= change]
    if late:
        raise MeasurementError(f"code {late[0]}: the falling edge is still in the line at the next code change")
    return rise_at, fall_at, through


def preamble_deck(data):
    """rx_dqs behind the DQS channel, the DRAM driving one read preamble and two pulses for each code."""
    vddq = corner()["vddq"]
    bursts = len(PREAMBLE_CODES)
    true = []
    for _ in range(bursts):
        true += [0, 0, 1, 0, 1] + [0] * (BURST_UI - 5)
    starts = [READ_AT + burst * BURST_UI * UI for burst in range(bursts)]
    changes = [(start, code, coarse) for start, (code, coarse) in zip(starts, PREAMBLE_CODES)]
    stop = READ_AT + bursts * BURST_UI * UI
    vectors = "v(dqs_t) v(dqs_c) v(clk_rise) v(en) " + " ".join(f"v({node})" for node in line_nodes())

    def code_source(name, value):
        points = [f"0 {{{value(changes[0])}*vdd}}"]
        for before, after in zip(changes[:-1], changes[1:]):
            points.append(f"{after[0]:.5e} {{{value(before)}*vdd}} {after[0] + EDGE:.5e} {{{value(after)}*vdd}}")
        return [f"V{name} {name}_source 0 PWL({' '.join(points)})", f"R{name} {name}_source {name} 1k"]

    parts = [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vq vq 0 {vddq}",

        # DRAM: terminated idle bus, then its 40 ohm driver from READ_AT, through the lane's channel
        f"Vdrive_t drive_t 0 {dram.pwl(true, READ_AT, UI, vddq)}",
        f"Vdrive_c drive_c 0 {dram.pwl([1 - bit for bit in true], READ_AT, UI, vddq)}",
        f"Xdram far_t far_c drive_t drive_c vq dram_dqs read_at={READ_AT:.5e}",
        "Xch_t dqs_t far_t dq_channel",
        "Xch_c dqs_c far_c dq_channel",
        "Rodt_t dqs_t vq 60  $ ODT",
        "Rodt_c dqs_c vq 60",

        # read gate and divider reset from the logic: reset released while the gate is still closed
        f"Ven en_source 0 PWL(0 0 {GATE_AT:.5e} 0 {GATE_AT + EDGE:.5e} {{vdd}})",
        "Ren en_source en 1k",
        f"Vrst rst_source 0 PWL(0 {{vdd}} {GATE_AT - 2 * UI:.5e} {{vdd}} {GATE_AT - 2 * UI + EDGE:.5e} 0)",
        "Rrst rst_source rst 1k",
        *[line for bit in BITS for line in code_source(bit, lambda change, bit=bit: levels(change[1])[bit])],
        *code_source("coarse", lambda change: change[2]),

        *strobe_controls(),
        "Xstrobe dqs_t dqs_c en flush_en ck800 coarse " + " ".join(BITS)
        + " rst clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall vdd vss rx_dqs",
        *lane_load(),

        ".options klu",
        ".control",
        "set numdgt=15",
        f"save {vectors}",
        f"tran {STEP} {stop:.5e} 0 {STEP}",
        f"wrdata {data} {vectors}",
        ".endc",
    ]
    text = deck("DQS strobe path behind the channel: read preamble at the top code", *parts,
                includes=("channel.sp", "dram.sp", "rx_dqs.sp"))
    return text, starts


def preamble_pulses(data, starts):
    """Width of the first clk_rise pulse of each burst, the first pulse's height at each line node in each
    burst, and the clk_rise edges seen while the gate was closed."""
    where = corner()
    time, (true, complement, clk_rise, enable, *nodes) = read_columns(data, 4 + NODES)
    half = where["vdd"] / 2
    up = crossings(time, clk_rise, half, True)
    down = crossings(time, clk_rise, half, False)
    opened = crossings(time, enable, half, True)
    if opened.size != 1:
        raise MeasurementError(f"the read gate opened {opened.size} times")
    closed_edges = int(np.sum(up < opened[0]) + np.sum(down < opened[0]))

    pad_up = crossings(time, true - complement, 0.0, True)
    pad_up = pad_up[pad_up > opened[0]]
    bursts = [(start, start + BURST_UI * UI) for start in starts]
    widths = first_pulses(pad_up, up, down, bursts, BURST_UI * UI)

    # first pulse at each node: it starts at the pad's first rising crossing, and the second pulse
    # reaches a node a period after the first, so a span of 1.5 UI holds the first one only
    heights = []
    for width, (start, end), (code, coarse) in zip(widths, bursts, PREAMBLE_CODES):
        first = pad_up[(pad_up >= start) & (pad_up < end)][0]
        burst_heights = first_excursions(time, nodes, first, 1.5 * UI, 0.1 * where["vdd"])
        heights.append(burst_heights)
        print(f"preamble code {code} coarse {coarse}: first pulse {width * 1e12:.1f} ps at clk_rise, "
              "height at n1 to n16 " + " ".join(f"{height * 1e3:.0f}" for height in burst_heights) + " mV")
    return widths, np.array(heights), closed_edges


def cpu_seconds():
    """User and system time of this process and of the ngspice runs it waited for, and of those runs alone."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice = children.ru_utime + children.ru_stime
    return own.ru_utime + own.ru_stime + ngspice, ngspice


def main():
    where = corner()
    folder = where["dir"]
    phases = {}
    mark = cpu_seconds()[0]
    began = clock.monotonic()

    def lap(name):
        nonlocal mark
        now = cpu_seconds()[0]
        phases[name] = now - mark
        mark = now

    coarse_settings = training.rtl_parameter("COARSE_SETTINGS", "phy_ctrl.sv")
    if coarse_settings != 2:
        raise SimulationError(f"the logic trains {coarse_settings} coarse settings, rx_dqs has two")
    largest_alignment = training.largest_alignment()

    data_delay, _, _ = read_timing.dq_path_delay()
    report("dq_path_delay_ps", 1e12 * data_delay)
    lap("dq_path")

    # SPAN RUNS
    # at least two cycles a code, and as many more as the falling edge needs to clear the line before the
    # next change; the extracted line at ss takes four for its slowest codes
    # separate runs, because a jump from code 0 to 127 swallows the pulse in flight
    spans = [([code], [4], f"delay_span_{code}", 0) for code in (0, LARGEST)]
    run_side_by_side([strobe_job(*span) for span in spans], WORKERS)
    low, high = (strobe_delays(codes, windows, folder / name / f"{name}.data")[2][0]
                 for codes, windows, name, _ in spans)
    codes = np.arange(LARGEST + 1)
    estimate = low + (high - low) * codes / LARGEST
    windows = np.maximum(2, np.ceil((estimate + MARGIN - UI + AHEAD) / PERIOD).astype(int) + 1)
    lap("span")

    # SWEEP, COARSE AND PREAMBLE DECKS SIDE BY SIDE
    # The last code group goes first because it is the longest, so the shorter decks fill the other worker.
    groups = []
    for first in reversed(range(0, len(codes), GROUP)):
        group = [int(code) for code in codes[first:first + GROUP]]
        groups.append((group, list(windows[first:first + GROUP]), f"delay_{group[0]}_{group[-1]}", 0))

    # coarse setting: the same fine line behind the inverter group, so its sweep ends are measured
    coarse_runs = [([code], [5], f"delay_coarse_{code}", 1) for code in (0, LARGEST)]
    preamble_text, preamble_starts = preamble_deck("delay_preamble.data")
    jobs = [strobe_job(*deck_run) for deck_run in groups + coarse_runs] + [(preamble_text, "delay_preamble")]
    run_side_by_side(jobs, WORKERS)
    lap("decks")

    rise, fall = [], []
    for group, group_windows, name, _ in sorted(groups):
        rise_part, fall_part, _ = strobe_delays(group, group_windows, folder / name / f"{name}.data")
        rise += list(rise_part)
        fall += list(fall_part)
    rise, fall = np.array(rise), np.array(fall)

    with open(folder / "delay_codes.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["code", "rise_ps", "fall_ps"])
        for code in codes:
            table.writerow([code, f"{rise[code] * 1e12:.2f}", f"{fall[code] * 1e12:.2f}"])

    for name, value in figures(rise, fall).items():
        report(name, value)
    report("half_ui_code", nearest_code(rise, fall, UI / 2))

    # READ CENTRING
    coarse_low, coarse_high = (strobe_delays(codes_run, windows_run, folder / name / f"{name}.data")
                               for codes_run, windows_run, name, _ in coarse_runs)
    sweeps = {0: (rise, fall),
              1: coarse_sweep(rise, fall, (coarse_low[0][0], coarse_low[1][0]), (coarse_high[0][0], coarse_high[1][0]))}
    for setting, (setting_rise, setting_fall) in sweeps.items():
        print(f"coarse {setting}: fine sweep {max(setting_rise[0], setting_fall[0]) * 1e12:.1f} to "
              f"{min(setting_rise[-1], setting_fall[-1]) * 1e12:.1f} ps")
    report("coarse_step_ps", 1e12 * (max(coarse_low[0][0], coarse_low[1][0]) - max(rise[0], fall[0])))

    margin, (setting, alignment, centre, closed), runs = centre_margin(sweeps, UI, data_delay, largest_alignment)
    for (run_setting, run_alignment), found in runs.items():
        print(f"coarse {run_setting} alignment {run_alignment}: "
              + (f"codes {found[0]} to {found[1]}" if found else "no passing code"))
    print(f"trained: coarse {setting}, alignment {alignment}, code {centre}, {'closed' if closed else 'clipped'} run")
    report("largest_alignment", largest_alignment)
    report("centre_margin_ps", 1e12 * margin)
    report("centre_coarse", setting)
    report("centre_alignment", alignment)

    # READ PREAMBLE
    widths, heights, closed_edges = preamble_pulses(folder / "delay_preamble" / "delay_preamble.data",
                                                    preamble_starts)

    # a runt only shrinks through a stage, and more so with more load, so a code whose every node
    # carries no more caps than at a judged code passes its first pulse at least as high; a burst
    # whose first pulse stays below half VDD at any node covers no code
    half = where["vdd"] / 2
    covered = {(coarse, other) for (code, coarse), burst in zip(PREAMBLE_CODES, heights) if burst.min() >= half
               for other in bounded_codes(code)}
    report("preamble_codes", len(covered))
    report("preamble_pulse_ps", 1e12 * widths.min())
    report("preamble_node_height_mv", 1e3 * heights.min())
    report("gate_closed_edges", closed_edges)

    total, ngspice = cpu_seconds()
    for name, seconds in phases.items():
        report(f"cpu_{name}_s", seconds)
    report("cpu_ngspice_s", ngspice)
    report("cpu_s", total)
    report("wall_s", clock.monotonic() - began)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as failure:
        print(f"delay bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
