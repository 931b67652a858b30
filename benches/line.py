import resource
import sys

import numpy as np

from benches.delay import FIRST, PERIOD, RELTOL, STEP, WARM, dqs_drive, lane_load, strobe_controls
from kawddr.delay_code import LARGEST, levels
from kawddr.spice import ROOT, SimulationError, corner, deck, read_columns, report, run
from kawddr.strobe_delay import MeasurementError, crossings, paired_delays

CYCLES = 8          # DQS cycles a run, the first WARM of them not measured
CODES = (0, LARGEST)
VECTORS = "v(dqs_t) v(dqs_c) v(strobe) v(clk_rise) v(clk_fall)"

# the receiver and flush stage that drive the line and the loads that the byte puts on its outputs, as schematics
NEIGHBOURS = ("rx_dqs_receiver", "dqs_flush", "rx_sampler", "rx_strobe_divider", "rx_demux")


def neighbour_includes():
    lines = []
    for cell in NEIGHBOURS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"{path} is missing; make netlists writes it")
        lines.append(f".include {path}")
    return lines


def line_deck(code, data):
    stop = FIRST + CYCLES * PERIOD
    bits = levels(code)
    parts = [
        *neighbour_includes(),
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *dqs_drive(),

        # the logic's enable, reset, coarse setting and code, each through 1 kohm
        "Ren en vdd 1k",
        "Rrst rst 0 1k",
        "Rcoarse coarse 0 1k",
        *[f"R{bit} {bit} {'vdd' if level else 'vss'} 1k" for bit, level in bits.items()],

        *strobe_controls(),
        "Xreceiver dqs_t dqs_c en strobe_b vdd vss rx_dqs_receiver",
        "Xflush strobe_b flush_en ck800 strobe vdd vss dqs_flush",
        "Xline strobe coarse " + " ".join(bits) + " clk_rise clk_fall vdd vss dqs_delay_line",

        # BYTE LOAD
        "Xdivider clk_rise clk_fall rst ck2_rise ck4_rise ck2_fall ck4_fall vdd vss rx_strobe_divider",
        *lane_load(),
        "Cwire_rise clk_rise vss 60f  $ route past the eight samplers",
        "Cwire_fall clk_fall vss 60f",
        "Cwire_ck2_rise ck2_rise vss 60f  $ divider routes to the demultiplexers",
        "Cwire_ck4_rise ck4_rise vss 60f",
        "Cwire_ck2_fall ck2_fall vss 60f",
        "Cwire_ck4_fall ck4_fall vss 60f",

        f".options klu reltol={RELTOL}",
        ".control",
        "set numdgt=15",
        f"save {VECTORS}",
        f"tran {STEP} {stop:.5e} 0 {STEP}",
        f"wrdata {data} {VECTORS}",
        ".endc",
    ]
    return deck(f"DQS delay line at code {code} behind the receiver, with the byte's strobe loads", *parts)


def measure(code):
    """Rise and fall delay from the DQS crossing, and the line's own share from the receiver output, at one code."""
    where = corner()
    name = f"line_{code}"
    data = where["dir"] / f"{name}.data"
    run(line_deck(code, data.name), name)
    time, (true, complement, strobe, clk_rise, clk_fall) = read_columns(data, 5)
    half = where["vdd"] / 2
    differential = true - complement

    # the receiver output is in phase with DQS_t; clk_rise rises on its rising edges, clk_fall on its falling ones
    pairs = {
        "rise": (crossings(time, differential, 0.0, True), crossings(time, strobe, half, True), clk_rise),
        "fall": (crossings(time, differential, 0.0, False), crossings(time, strobe, half, False), clk_fall),
    }
    start = FIRST + WARM * PERIOD - PERIOD / 4
    found = {}
    for edge, (pad, inner, output) in pairs.items():
        arrivals = crossings(time, output, half, True)
        pad_edges, total = paired_delays(pad, arrivals, 3 * PERIOD)
        inner_edges, own = paired_delays(inner, arrivals, 3 * PERIOD)
        total = total[pad_edges >= start]
        own = own[inner_edges >= start]
        if total.size < 2 or own.size < 2:
            raise MeasurementError(f"code {code}: {total.size} {edge} edges measured after the warm-up, not 2")
        found[edge] = (float(np.mean(total)), float(np.mean(own)))
        print(f"code {code} {edge}: {found[edge][0] * 1e12:.2f} ps from DQS (spread {np.ptp(total) * 1e12:.2f} ps), "
              f"{found[edge][1] * 1e12:.2f} ps from the receiver output, over {total.size} edges")
    return found


def cpu_seconds():
    """User and system time of this process and of the ngspice runs it waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def main():
    delays = {code: measure(code) for code in CODES}
    low, high = CODES
    ranges = {edge: delays[high][edge][0] - delays[low][edge][0] for edge in ("rise", "fall")}
    for edge, value in ranges.items():
        report(f"range_{edge}_ps", 1e12 * value)
    report("range_ps", 1e12 * min(ranges.values()))
    report("insertion_ps", 1e12 * max(delays[low][edge][0] for edge in ("rise", "fall")))
    report("line_insertion_ps", 1e12 * max(delays[low][edge][1] for edge in ("rise", "fall")))
    report("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as failure:
        print(f"line bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
