import csv
import sys

import numpy as np

from kawddr.delay_code import LARGEST, levels
from kawddr.spice import SimulationError, corner, deck, read_columns, report, run
from kawddr.strobe_delay import MeasurementError, crossings, delay_at, figures, nearest_code, paired_delays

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
LINE_NODE = "xstrobe.xline.n8"
VECTORS = f"v(dqs_t) v(dqs_c) v(clk_rise) v(clk_fall) v({LINE_NODE})"  # the only ones kept and read

BITS = list(levels(0))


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


def strobe_deck(codes, starts, data):
    # the run ends at the next code change plus AHEAD: the last window's edges have left the line
    # by then, and a late one is still seen by the check in measure
    stop = starts[-1]
    delay = FIRST - EDGE / 2
    parts = [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",

        # DQS from the DRAM driver (40 ohm) against the 60 ohm ODT, as its Thevenin equivalent
        f"Vdqs_t dqs_t_source 0 PULSE({{0.4*vddq}} {{vddq}} {delay:.5e} {EDGE} {EDGE} {UI - EDGE} {PERIOD})",
        f"Vdqs_c dqs_c_source 0 PULSE({{vddq}} {{0.4*vddq}} {delay:.5e} {EDGE} {EDGE} {UI - EDGE} {PERIOD})",
        "Rdqs_t dqs_t_source dqs_t 24",
        "Rdqs_c dqs_c_source dqs_c 24",
        "Cpad_t dqs_t 0 200f  $ pad and ESD",
        "Cpad_c dqs_c 0 200f  $ pad and ESD",

        "Ven en_source 0 {vdd}",
        "Ren en_source en 1k",
        "Vrst rst_source 0 0",
        "Rrst rst_source rst 1k",
        *code_sources(codes, starts),

        "Xstrobe dqs_t dqs_c en " + " ".join(BITS)
        + " rst clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall vdd vss rx_dqs",

        # LANE LOAD: the byte's samplers on each strobe, data held near vref
        "Vdata data_source 0 {0.72*vddq}",
        "Rdata data_source data 27",
        "Vref vref_source 0 {0.7*vddq}",
        "Rref vref_source vref 8k",
        f"Xrise data vref clk_rise rise_p rise_n vdd vss rx_sampler m={SAMPLERS}",
        f"Xfall data vref clk_fall fall_p fall_n vdd vss rx_sampler m={SAMPLERS}",
        "Cck2_rise ck2_rise 0 40f  $ demultiplexer clocks",
        "Cck4_rise ck4_rise 0 40f",
        "Cck2_fall ck2_fall 0 40f",
        "Cck4_fall ck4_fall 0 40f",

        f".options klu reltol={RELTOL}",
        ".control",
        "set numdgt=15",
        f"save {VECTORS}",
        f"tran {STEP} {stop:.5e} 0 {STEP}",
        f"wrdata {data} {VECTORS}",
        ".endc",
    ]
    return deck("DQS strobe path: receiver, delay line, divider and sampler load", *parts, includes=("rx_dqs.sp",))


def measure(codes, windows, name):
    """Rise and fall delay of each code, and the delay from DQS to the last loaded node of the line."""
    where = corner()
    data = where["dir"] / f"{name}.data"
    starts = window_starts(windows)
    run(strobe_deck(codes, starts, data.name), name)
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


def main():
    where = corner()

    # two cycles a code while the falling edge clears the line before the next change, three beyond
    # separate runs, because a jump from code 0 to 127 swallows the pulse in flight
    low, high = (measure([code], [3], f"delay_span_{code}")[2][0] for code in (0, LARGEST))
    codes = np.arange(LARGEST + 1)
    estimate = low + (high - low) * codes / LARGEST
    windows = np.where(estimate + MARGIN < PERIOD + UI - AHEAD, 2, 3)

    rise, fall = [], []
    for first in range(0, len(codes), GROUP):
        group = [int(code) for code in codes[first:first + GROUP]]
        rise_part, fall_part, _ = measure(group, windows[first:first + GROUP], f"delay_{group[0]}_{group[-1]}")
        rise += list(rise_part)
        fall += list(fall_part)
    rise, fall = np.array(rise), np.array(fall)

    with open(where["dir"] / "delay_codes.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["code", "rise_ps", "fall_ps"])
        for code in codes:
            table.writerow([code, f"{rise[code] * 1e12:.2f}", f"{fall[code] * 1e12:.2f}"])

    for name, value in figures(rise, fall).items():
        report(name, value)
    report("half_ui_code", nearest_code(rise, fall, UI / 2))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as failure:
        print(f"delay bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
