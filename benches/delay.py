import csv
import resource
import sys

import numpy as np

from kawddr import dram, read_timing
from kawddr.delay_code import LARGEST, NODES, bounded_codes, levels
from kawddr.netlist import NetlistError, inner_net
from kawddr.spice import SimulationError, corner, deck, read_columns, report, run
from kawddr.strobe_delay import (MeasurementError, centre_margin, crossings, delay_at, figures, first_excursions,
                                 first_pulses, nearest_code, paired_delays)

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


def measure(codes, windows, name, coarse=0):
    """Rise and fall delay of each code, and the delay from DQS to the last loaded node of the line."""
    where = corner()
    data = where["dir"] / f"{name}.data"
    starts = window_starts(windows)
    run(strobe_deck(codes, starts, data.name, coarse), name)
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


def preamble_pulses():
    """Width of the first clk_rise pulse of each burst, the first pulse's height at each line node in each
    burst, and the clk_rise edges seen while the gate was closed."""
    where = corner()
    data = where["dir"] / "delay_preamble.data"
    text, starts = preamble_deck(data.name)
    run(text, "delay_preamble")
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
    phases = {}
    mark = cpu_seconds()[0]

    def lap(name):
        nonlocal mark
        now = cpu_seconds()[0]
        phases[name] = now - mark
        mark = now

    # at least two cycles a code, and as many more as the falling edge needs to clear the line before the
    # next change; the extracted line at ss takes four for its slowest codes
    # separate runs, because a jump from code 0 to 127 swallows the pulse in flight
    low, high = (measure([code], [4], f"delay_span_{code}")[2][0] for code in (0, LARGEST))
    codes = np.arange(LARGEST + 1)
    estimate = low + (high - low) * codes / LARGEST
    windows = np.maximum(2, np.ceil((estimate + MARGIN - UI + AHEAD) / PERIOD).astype(int) + 1)
    lap("span")

    rise, fall = [], []
    for first in range(0, len(codes), GROUP):
        group = [int(code) for code in codes[first:first + GROUP]]
        rise_part, fall_part, _ = measure(group, windows[first:first + GROUP], f"delay_{group[0]}_{group[-1]}")
        rise += list(rise_part)
        fall += list(fall_part)
    rise, fall = np.array(rise), np.array(fall)
    lap("fine")

    with open(where["dir"] / "delay_codes.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["code", "rise_ps", "fall_ps"])
        for code in codes:
            table.writerow([code, f"{rise[code] * 1e12:.2f}", f"{fall[code] * 1e12:.2f}"])

    for name, value in figures(rise, fall).items():
        report(name, value)
    report("half_ui_code", nearest_code(rise, fall, UI / 2))

    # coarse setting: the same fine line behind the inverter group, so its sweep ends are measured
    coarse_low, coarse_high = (measure([code], [5], f"delay_coarse_{code}", coarse=1) for code in (0, LARGEST))
    lap("coarse")
    sweeps = {
        0: (max(rise[0], fall[0]), min(rise[-1], fall[-1])),
        1: (max(coarse_low[0][0], coarse_low[1][0]), min(coarse_high[0][0], coarse_high[1][0])),
    }
    for setting, (low, high) in sweeps.items():
        print(f"coarse {setting}: fine sweep {low * 1e12:.1f} to {high * 1e12:.1f} ps")
    report("coarse_step_ps", 1e12 * (sweeps[1][0] - sweeps[0][0]))
    data_delay, _, _ = read_timing.dq_path_delay()
    report("dq_path_delay_ps", 1e12 * data_delay)
    lap("dq_path")
    margin, setting, alignment = centre_margin(sweeps, UI, data_delay)
    report("centre_margin_ps", 1e12 * margin)
    report("centre_coarse", setting)
    report("centre_alignment", alignment)

    widths, heights, closed_edges = preamble_pulses()
    lap("preamble")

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


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as failure:
        print(f"delay bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
