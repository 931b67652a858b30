import argparse
import resource
import sys
from pathlib import Path

from benches.delay import EDGE, FIRST, PERIOD, RELTOL, STEP, dqs_drive, lane_load, strobe_controls
from kawddr.delay_code import levels
from kawddr.spice import ROOT, SimulationError, read_columns, run
from kawddr.strobe_delay import MeasurementError, crossings, paired_delays

AHEAD = 450e-12     # the delay bench's code change ahead of the measured rising crossing
WARM = 4            # cycles before the first code is read, so floating plates leave their operating point
BITS = list(levels(0))
VECTORS = "v(dqs_t) v(dqs_c) v(clk_rise) v(clk_fall)"


def code_sources(schedule):
    """PWL code levels through the logic's output resistance, each change AHEAD of a rising crossing."""
    parts = []
    for bit in BITS:
        points = [f"0 {{{levels(schedule[0][0])[bit]}*vdd}}"]
        cycle = WARM + schedule[0][1]
        for (before, _), (code, cycles) in zip(schedule[:-1], schedule[1:]):
            change = FIRST + cycle * PERIOD - AHEAD
            points.append(f"{change:.5e} {{{levels(before)[bit]}*vdd}} {change + EDGE:.5e} {{{levels(code)[bit]}*vdd}}")
            cycle += cycles
        parts.append(f"V{bit} {bit}_source 0 PWL({' '.join(points)})")
        parts.append(f"R{bit} {bit}_source {bit} 1k")
    return parts


def settle_deck(header, netlist, schedule, data):
    """The delay bench's strobe path and byte loads, each code of the schedule held for its cycles."""
    stop = FIRST + (WARM + sum(cycles for _, cycles in schedule)) * PERIOD
    lines = [
        "* DQS strobe path: codes held and changed as the delay bench changes them",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'rx_dqs.sp'}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *dqs_drive(),
        "Ven en_source 0 {vdd}",
        "Ren en_source en 1k",
        "Vrst rst 0 0",
        "Vcoarse coarse 0 0",
        *code_sources(schedule),
        *strobe_controls(),
        "Xstrobe dqs_t dqs_c en flush_en ck800 coarse " + " ".join(BITS)
        + " rst clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall vdd vss rx_dqs",
        *lane_load(),
        f".options klu reltol={RELTOL}",
        ".control",
        "set numdgt=15",
        f"save {VECTORS}",
        f"tran {STEP} {stop:.5e} 0 {STEP}",
        f"wrdata {data} {VECTORS}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def wired(netlist, folder, plate, node):
    """A copy of the cells with the unit's own wiring as explicit loads, an estimate ahead of its extraction."""
    lines = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        if line.lower().startswith(".subckt dqs_delay_unit "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            lines += [f"Cwire_plate plate vss {plate}", f"Cwire_node node vss {node}"]
            inside = False
        lines.append(line)
    path = folder.resolve() / "cells_wired.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def cycle_delays(path, vdd):
    """Rise and fall delay of every strobe cycle, in cycle order."""
    time, (true, complement, clk_rise, clk_fall) = read_columns(path, 4)
    differential = true - complement
    rising = crossings(time, differential, 0.0, True)
    falling = crossings(time, differential, 0.0, False)
    _, rise = paired_delays(rising, crossings(time, clk_rise, vdd / 2, True), 3 * PERIOD)
    _, fall = paired_delays(falling, crossings(time, clk_fall, vdd / 2, True), 3 * PERIOD)
    return rising, rise, falling, fall


def main():
    parser = argparse.ArgumentParser(description="codes held and changed at the delay bench's timing")
    parser.add_argument("header", help="corner header, as signoff writes it")
    parser.add_argument("netlist", help="the delay bench's cells")
    parser.add_argument("folder")
    parser.add_argument("schedule", help="CODE:CYCLES,... each code held for its strobe cycles")
    parser.add_argument("--name", default="settle")
    parser.add_argument("--vdd", type=float, default=1.14)
    parser.add_argument("--plate-wire", type=float, default=0.0, help="F on each unit's bottom plate")
    parser.add_argument("--node-wire", type=float, default=0.0, help="F from each unit's top plate to ground")
    parser.add_argument("--reuse", action="store_true", help="read the data of an earlier run")
    args = parser.parse_args()
    folder = Path(args.folder)
    schedule = [tuple(int(part) for part in item.split(":")) for item in args.schedule.split(",")]
    data = folder / f"{args.name}.data"
    netlist = Path(args.netlist).resolve()
    if args.plate_wire or args.node_wire:
        netlist = wired(netlist, folder, args.plate_wire, args.node_wire)
    if not args.reuse:
        run(settle_deck(Path(args.header).resolve(), netlist, schedule, data.name), args.name, folder)
    rising, rise, falling, fall = cycle_delays(data, args.vdd)

    # the first cycle of a code is the one the bench reads; its held value is the last cycle whose
    # falling edge has left the line before the next change
    settled = []
    cycle = WARM
    for code, cycles in schedule:
        end = FIRST + (cycle + cycles) * PERIOD - AHEAD
        clear = [index for index in range(cycle, min(cycle + cycles, fall.size))
                 if falling[index] + fall[index] < end and rising[index] + rise[index] < end]
        if not clear or clear[0] != cycle:
            raise MeasurementError(f"code {code}: its first cycle is still in the line at the next change")
        edges = " ".join(f"{rise[index] * 1e12:.2f}/{fall[index] * 1e12:.2f}" for index in clear)
        print(f"code {code:3d} rise/fall by cycle (ps): {edges}")
        settled.append((code, rise[clear[-1]], fall[clear[-1]], rise[cycle], fall[cycle]))
        cycle += cycles

    # a step between the previous code's last cycle and this code's first cycle (as the bench reads it) and last
    for (before, rise_before, fall_before, _, _), (code, rise_last, fall_last, rise_first, fall_first) in zip(
            settled[:-1], settled[1:]):
        print(f"step {before:3d} -> {code:3d}: first cycle {(rise_first - rise_before) * 1e12:6.2f} "
              f"{(fall_first - fall_before) * 1e12:6.2f} ps, held {(rise_last - rise_before) * 1e12:6.2f} "
              f"{(fall_last - fall_before) * 1e12:6.2f} ps")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as failure:
        print(f"settling deck failed: {failure}", file=sys.stderr)
        sys.exit(1)
