import os
import re
import resource
import sys
from collections import deque
from pathlib import Path
from time import monotonic

import numpy as np

from kawddr import psij, tie, training
from kawddr.delay_code import LARGEST, levels
from kawddr.netlist import NetlistError, inner_net
from kawddr.netlist import subcircuit as netlist_subcircuit
from kawddr.spice import ROOT, SimulationError, corner, deck, report, run, side_by_side, deck_folder

UI = 625e-12
PERIOD = 2 * UI             # DQS at 800 MHz
EDGE = 40e-12
FIRST = 200e-12             # first rising crossing of DQS
DC_STEP = 0.06              # supply extremes of the dc test
RAMP = 1e-9                 # supply step time of the dc test
RIPPLE = 0.05
FREQUENCIES = (10e6, 100e6, 300e6)
SUPPLY_OHM = 0.5            # source impedance of the rippled VDD
LOGIC_OHM = 1e3             # output resistance of the logic driving codes, enable and reset
SAMPLERS = 8                # rise and fall samplers of the byte on each strobe
SETTLE = 5e-9
STATE_RAMP = 1e-9           # supply ramp from zero at the start of the state run
STATE_HOLD = 8e-9           # each DQS level of the state run, longer than the slowest strobe path

# An off unit's middle node recharges through its 0.3 um hold-high PMOS after each line edge has coupled
# it down through the cap. On the extracted line at tt it still moved 48 mV in the last 0.5 ns of a 4 ns
# hold and settled to 25 mV about 1 ns later, so the hold is 8 ns.
STATE_STEP = 50e-12         # largest step of the state run, which only seeds the operating points
SETTLED = 25e-3             # largest drift of any node over the last 0.5 ns of a held state
OPTRAN = "optran 0 0 0 20p 6n 2n"   # transient operating point, supplies ramped over 2 ns, 6 ns at most
STEP = 10e-12               # largest step of the centring runs and the dc test
RAIL = 0.15                 # a stage output sits within this fraction of VDD from a rail when static
GRID = np.logspace(6, np.log10(300e6), 200)
WORKERS = 3                 # ngspice runs side by side, one thread each

# Simulated length of each ripple run after SETTLE, the fewest whole ripple cycles that hold eight
# DQS cycles, and whether its fit takes a drift term. The 10 MHz TIE drifts slowly (a fit without the
# drift term moves S by 1 to 2 %), so it keeps its whole period and the drift term. Over one or three
# cycles at 100 and 300 MHz a drift term trades off against the sine, and without it S stays within
# 0.2 % of a 20 ns fit with drift.
TIE_LENGTH = {10e6: 100e-9, 100e6: 10e-9, 300e6: 10e-9}
TIE_DRIFT = {10e6: True, 100e6: False, 300e6: False}

# Largest step of each ripple run. Against 10 ps (tt, schematic), a 20 ps step moved the 10 and
# 100 MHz TIE by 0.5 % or less but error_pct by 3 % through the 300 MHz TIE, and the dc test by
# 0.4 % in S(0) but error_pct by 1.2 %, so those two stay at 10 ps.
# A longer step gains nothing: the step control then holds the step near 15 ps anyway.
TIE_STEP = {10e6: 20e-12, 100e6: 20e-12, 300e6: 10e-12}

# The strobe delay grows about in proportion to the switched-in capacitance, as
# delay(0) * (1 + growth * code), and the growth a code is larger where the code-0 delay is longer:
# 0.674 % at ff, 0.711 % at tt and 0.852 % at ss (codes 80, 18 and 40 against 608.6, 831.6 and
# 1164.8 ps at code 0). It only sets the first code that the centring search tries.
GROWTH = ((608.6e-12, 0.00674), (831.6e-12, 0.00711), (1164.8e-12, 0.00852))

SUPPLY_NODE = "vdd_path"
RECEIVER = "xstrobe.xreceiver"  # instance names inside the rx_dqs level
FLUSH = "xstrobe.xflush"
LINE = "xstrobe.xline"
RECEIVER_OUT = "xstrobe.strobe_b"
STROBE = "xstrobe.strobe"
OUTPUT = {"rise": "clk_rise", "fall": "clk_fall"}
COARSE_IDLE = {0: "xcoarse.c0", 1: "xcoarse.bypass"}  # first node of the branch that each setting holds still,
                                                       # named as in the schematic


class LostEdges(SimulationError):
    pass


# NETLIST

def subcircuit(text, name):
    try:
        return netlist_subcircuit(text, name)
    except NetlistError as failure:
        raise SimulationError(str(failure)) from None


def flattened(text, name):
    """Ports and MOS lines of a subcircuit with its instances expanded, inner nodes named as ngspice names them."""
    ports, lines = subcircuit(text, name)
    devices = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and re.match(r"sg13_lv_[np]mos$", words[5]):
            devices.append(line)
        elif len(words) > 1 and words[0][0] in "xX" and re.search(rf"(?im)^\.subckt\s+{re.escape(words[-1])}\s", text):
            inner_ports, inner = flattened(text, words[-1])
            outer = dict(zip(inner_ports, words[1:-1]))
            instance = words[0].lower()
            for device in inner:
                parts = device.split()
                nodes = [outer.get(node, f"{instance}.{node}") for node in parts[1:5]]
                devices.append(" ".join([f"{instance}.{parts[0]}", *nodes, *parts[5:]]))
    return ports, devices


def stage_path(lines, start, end, supplies=("vdd", "vss"), blocked=()):
    """Shortest gate-to-drain path from start to end through the MOS devices of a subcircuit, around `blocked`."""
    drives = {}
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xXmM" and re.match(r"sg13_lv_[np]mos$", words[5]):
            drain, gate, source = words[1:4]
            for node in (drain, source):
                if node not in supplies and node not in blocked and node != gate:
                    drives.setdefault(gate, set()).add(node)
    previous = {start: None}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        for following in sorted(drives.get(node, ())):
            if following not in previous:
                previous[following] = node
                queue.append(following)
    if end not in previous:
        raise SimulationError(f"no chain of stages from {start} to {end}")
    path = [end]
    while previous[path[-1]] != start:
        path.append(previous[path[-1]])
    return path[::-1]


def chain_candidates(netlist, coarse=0):
    """Every node on the receiver and delay-line path to each strobe output, in order, at a coarse setting."""
    for cell in ("rx_dqs_receiver", "dqs_flush", "dqs_delay_line", "rx_strobe_divider", "rx_sampler"):
        subcircuit(netlist, cell)
    _, receiver = subcircuit(netlist, "rx_dqs_receiver")
    _, flush = subcircuit(netlist, "dqs_flush")
    _, line = flattened(netlist, "dqs_delay_line")
    try:
        idle = inner_net(netlist, "dqs_delay_line", COARSE_IDLE[coarse])
    except NetlistError as failure:
        raise SimulationError(str(failure)) from None
    front = [RECEIVER_OUT if node == "out_b" else f"{RECEIVER}.{node}"
             for node in stage_path(receiver, "dqs_t", "out_b")]
    front += [STROBE if node == "strobe" else f"{FLUSH}.{node}"
              for node in stage_path(flush, "strobe_b", "strobe")]
    return {edge: front + [node if node == output else f"{LINE}.{node}"
                           for node in stage_path(line, "in", output, blocked=(idle,))]
            for edge, output in OUTPUT.items()}


# DECKS

def bench(code, supply, dqs, coarse=0, clock=False):
    bits = levels(code)
    lines = [
        f"Vsup vsup 0 {supply}",
        f"Rsup vsup {SUPPLY_NODE} {SUPPLY_OHM}",

        # DQS from the DRAM driver (40 ohm) against the 60 ohm ODT, as its Thevenin equivalent; clean VDDQ
        f"Vdqs_t dqs_t_source 0 {dqs[0]}",
        f"Vdqs_c dqs_c_source 0 {dqs[1]}",
        "Rdqs_t dqs_t_source dqs_t 24",
        "Rdqs_c dqs_c_source dqs_c 24",
        "Cpad_t dqs_t 0 200f  $ pad and ESD",
        "Cpad_c dqs_c 0 200f  $ pad and ESD",

        # the logic's enable, reset and code run on the rippled VDD
        f"Ren {SUPPLY_NODE} en {LOGIC_OHM}",
        f"Rrst rst 0 {LOGIC_OHM}",
        *[f"R{bit} {bit} {SUPPLY_NODE if level else 0} {LOGIC_OHM}" for bit, level in bits.items()],
        f"Rcoarse coarse {SUPPLY_NODE if coarse else 0} {LOGIC_OHM}",
        f"Rflush flush_en 0 {LOGIC_OHM}",

        # the byte's ck800 from a clean clock, rising at the DQS_t rising crossings where DQS toggles, and
        # low in the static states, whose runs must settle
        f"Vck800 ck800_source 0 PULSE(0 {{vdd}} {FIRST - EDGE / 2:.5e} {EDGE} {EDGE} {UI - EDGE} {PERIOD})"
        if clock else "Vck800 ck800_source 0 0",
        "Rck800 ck800_source ck800 100",
        "Xstrobe dqs_t dqs_c en flush_en ck800 coarse " + " ".join(bits)
        + f" rst clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall {SUPPLY_NODE} 0 rx_dqs",

        # LANE LOAD: the byte's samplers on each strobe, data held near vref
        "Vdata data_source 0 {0.72*vddq}",
        "Rdata data_source data 27",
        "Vref vref_source 0 {0.7*vddq}",
        "Rref vref_source vref 8k",
        f"Xrise data vref clk_rise rise_p rise_n {SUPPLY_NODE} 0 rx_sampler m={SAMPLERS}",
        f"Xfall data vref clk_fall fall_p fall_n {SUPPLY_NODE} 0 rx_sampler m={SAMPLERS}",
        f"Xdemux_rise rise_p ck2_fall ck4_fall qr3 qr2 qr1 qr0 {SUPPLY_NODE} 0 rx_demux m={SAMPLERS}",
        f"Xdemux_fall fall_p ck2_rise ck4_rise qf3 qf2 qf1 qf0 {SUPPLY_NODE} 0 rx_demux m={SAMPLERS}",
    ]
    return lines


def dqs_pulses():
    delay = FIRST - EDGE / 2
    return (f"PULSE({{0.4*vddq}} {{vddq}} {delay:.5e} {EDGE} {EDGE} {UI - EDGE} {PERIOD})",
            f"PULSE({{vddq}} {{0.4*vddq}} {delay:.5e} {EDGE} {EDGE} {UI - EDGE} {PERIOD})")


def transient_deck(name, code, supply, stop, vectors, step=STEP, coarse=0, state=None):
    """Deck of one run with DQS toggling, from the operating point at the settled DQS-low state if given.

    It writes its waveforms as name.txt in the folder it runs in."""
    control = [".control", "set numdgt=15", f"save {' '.join(vectors)}", f"tran 1p {stop:.5e} 0 {step:.5e}",
               f"wrdata {name}.txt {' '.join(vectors)}", ".endc"]
    return deck(f"PSIJ of the strobe path: {name}", *bench(code, supply, dqs_pulses(), coarse, clock=True),
                *(nodeset(state) if state else []), *control, includes=("rx_dqs.sp",))


def transient(name, code, supply, stop, vectors, folder, step=STEP, coarse=0, state=None):
    """Waveforms of one run with DQS toggling, run in `folder`."""
    run(transient_deck(name, code, supply, stop, vectors, step, coarse, state), name, folder)
    return tie.read_waveform(Path(folder) / f"{name}.txt", len(vectors))


def launches(time, columns):
    return dict(zip(("rise", "fall"), tie.crossings(time, columns[0] - columns[1], 0.0)))


# CENTRING CODE

def strobe_delays(time, columns, vdd):
    """Mean delay from each DQS edge to the rising edge of its strobe output, rise and fall."""
    result = {}
    for (edge, launch), output in zip(launches(time, columns).items(), columns[2:4]):
        arrivals, _ = tie.crossings(time, output, vdd / 2)
        if launch.size:
            arrivals = arrivals[arrivals > launch[0]]

        # the line drops no edge, so the n-th arrival belongs to the n-th launch even past a period
        count = min(launch.size, arrivals.size)
        delays = arrivals[:count] - launch[:count]
        if count < 3 or np.any(delays <= 0) or np.ptp(delays[1:]) > 0.1 * PERIOD:
            raise LostEdges(f"the strobe path does not pass the {edge} edges one for one")
        result[edge] = float(np.mean(delays[1:]))
    return result


def growth(delay):
    """Relative growth of the strobe delay a code, for a line whose code-0 delay is `delay`."""
    return float(np.interp(delay, *zip(*GROWTH)))


def next_code(measured, target):
    """Next code of the centring search, or None once the code nearest the target is known.

    `measured` holds the strobe delay of every code tried (inf where the line loses edges, which
    counts as too slow). The search ends on two adjacent codes either side of the target, or on the
    largest code short of it. Between two codes either side it takes a secant step, and halves
    while the slow one loses edges; with every code short it extrapolates, from code 0 alone by the
    proportional growth of the line.
    """
    below = sorted(code for code, value in measured.items() if value < target)
    above = [code for code, value in measured.items() if value >= target]
    if not below:
        return None
    low = below[-1]
    if above:
        high = min(above)
        if high - low <= 1:
            return None
        if np.isfinite(measured[high]):
            guess = low + (target - measured[low]) / (measured[high] - measured[low]) * (high - low)
        else:
            guess = (low + high) / 2
        return int(min(max(round(guess), low + 1), high - 1))
    if low == LARGEST:
        return None
    if len(below) > 1 and measured[low] > measured[below[-2]]:
        slope = (measured[low] - measured[below[-2]]) / (low - below[-2])
        guess = low + (target - measured[low]) / slope
    elif low == 0:
        guess = (target / measured[0] - 1) / growth(measured[0])
    else:
        guess = LARGEST
    return int(min(max(round(guess), low + 1), LARGEST))


def centring_code(vdd, folder, edges=None):
    """Code whose strobe delay, mean of both edges, is nearest an eye centre after the DQS crossing.

    DQ and DQS leave the DRAM edge-aligned over matched channels, so the read eyes are centred
    UI/2 + n UI after each DQS crossing. The code is found on a few short transistor runs. A code
    whose line cannot pass every edge at 800 MHz counts as too slow. `edges`, when given, receives
    the rise and fall delay of every code run.
    """
    vectors = ["v(dqs_t)", "v(dqs_c)", "v(clk_rise)", "v(clk_fall)"]
    measured = {}

    def delay(code):
        if code not in measured:
            time, columns = transient(f"code{code}", code, "{vdd}", FIRST + 5 * PERIOD, vectors, folder)
            try:
                found = strobe_delays(time, columns, vdd)
                measured[code] = float(np.mean(list(found.values())))
                if edges is not None:
                    edges[code] = found
            except LostEdges:
                measured[code] = np.inf
        return measured[code]

    # the earliest eye centre that the line reaches, as read centring takes the earliest closed alignment
    if not np.isfinite(delay(0)):
        raise SimulationError("the strobe path loses edges at code 0")
    target = UI / 2 + max(0, np.ceil((delay(0) - UI / 2) / UI)) * UI

    for _ in range(9):
        guess = next_code(measured, target)
        if guess is None:
            break
        delay(guess)
    code = min(measured, key=lambda code: abs(measured[code] - target))
    print(f"code 0: strobe delay {measured[0] * 1e12:.1f} ps; codes run: {' '.join(map(str, measured))}")
    return code, measured[code], target


# DC PART

def stage_delays(time, columns, threshold, launch, directions):
    """Delay of each stage, input crossing to output crossing, averaged over the launched edges.

    Every node is crossed at half the nominal supply, as the TIE is, whatever the supply of the run.
    """
    if launch.size < 2:
        raise SimulationError("the dc test has too few DQS edges in a window")
    edges = [tie.crossings(time, volts, threshold) for volts in columns]
    delays = []
    for start in launch:
        instants = [start]
        for (up, down), rising in zip(edges, directions):
            later = (up if rising else down)
            later = later[later > instants[-1]]
            if not later.size:
                raise SimulationError("a stage output does not switch in the dc test")
            instants.append(later[0])
        delays.append(np.diff(instants))
    return np.mean(delays, axis=0)


def supply_steps(vdd, path=0.0):
    """PWL of the dc test, one run with the supply stepped, and the window of launches at each level.

    Each level is held for one DQS period of settling, a window of four launches of each edge (one
    cycle of the divide-by-4), and two periods, or more on a path longer than 1.75 periods, for the
    last edges to leave the chain. Starting the windows one period earlier or later moved no figure
    by more than 0.03 %.
    """
    tail = max(2, int(np.ceil(path / PERIOD + 0.25)))
    hold = (5 + tail) * PERIOD
    points, windows, now = [f"0 {vdd:.6f}"], {}, 0.0
    for label, level in (("nom", vdd), ("max", vdd + DC_STEP), ("min", vdd - DC_STEP)):
        if label != "nom":
            points.append(f"{now:.5e} {points[-1].split()[1]}")
            now += RAMP
            points.append(f"{now:.5e} {level:.6f}")
        windows[label] = (now + PERIOD, now + 5 * PERIOD)
        now += hold
    return f"PWL({' '.join(points)})", now, windows


# AC PART

def raw_voltages(path):
    """Time and node voltages of a binary ngspice raw file of a real transient."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = int(next(line.split(":")[1] for line in header if line.startswith("No. Variables:")))
    points = int(next(line.split(":")[1] for line in header if line.startswith("No. Points:")))
    start = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[start:start + count]]
    kinds = [line.split()[2] for line in header[start:start + count]]
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points:
        raise SimulationError(f"{path} holds {values.size} values, not {count} vectors of {points} points")
    values = values.reshape(points, count)
    voltages = {(name if name.startswith("v(") else f"v({name})").lower(): values[:, index]
                for index, (name, kind) in enumerate(zip(names, kinds)) if kind == "voltage" and "#" not in name}
    return values[:, 0], voltages


def static_states(code, vdd, folder, coarse=0):
    """Every node voltage settled with DQS held high and then held low, at the nominal supply, and the
    delay from the DQS rise to clk_rise.

    The byte's samplers, keepers and demultiplexers are bistable and nothing sets them, so an
    operating point of the whole deck may not converge (with DQS high at ss_cold, and with the
    coarse chain selected at tt). This run takes no operating point: it starts from zero with the
    supply ramped up, and the states it settles in seed the .nodeset of every later deck. Each
    state is held longer than the slowest strobe path and must be settled to SETTLED over its last
    half nanosecond.
    """
    rise = STATE_RAMP + 1e-9
    fall = rise + STATE_HOLD
    stop = fall + STATE_HOLD
    low, high = "{0.4*vddq}", "{vddq}"
    points = [(0, low), (rise - EDGE / 2, low), (rise + EDGE / 2, high), (fall - EDGE / 2, high),
              (fall + EDGE / 2, low)]
    true = "PWL(" + " ".join(f"{time:.5e} {level}" for time, level in points) + ")"
    complement = "PWL(" + " ".join(f"{time:.5e} {high if level == low else low}" for time, level in points) + ")"
    supply = f"PWL(0 0 {STATE_RAMP:.5e} {vdd:.6f})"
    raw = folder / "states.raw"
    control = [".control", "set filetype=binary", f"tran 10p {stop:.5e} 0 {STATE_STEP:.5e} uic", f"write {raw}",
               ".endc"]
    run(deck("PSIJ of the strobe path: static states", *bench(code, supply, (true, complement), coarse),
             *control, includes=("rx_dqs.sp",)), "states")
    time, voltages = raw_voltages(raw)
    raw.unlink()
    if "v(clk_rise)" not in voltages:
        raise SimulationError("the state run holds no clk_rise")
    states = {}
    for label, end in (("high", fall - EDGE), ("low", stop)):
        at = {node: float(np.interp(end, time, volts)) for node, volts in voltages.items()}
        drift = max(abs(at[node] - np.interp(end - 0.5e-9, time, volts)) for node, volts in voltages.items())
        if drift > SETTLED or not all(np.isfinite(list(at.values()))):
            raise SimulationError(f"the deck has not settled with DQS held {label} ({drift * 1e3:.1f} mV "
                                  f"in the last 0.5 ns)")
        states[label] = at
    for label in states:
        if abs(states[label]["v(clk_rise)"] - (vdd if label == "high" else 0)) > RAIL * vdd:
            raise SimulationError(f"clk_rise is not at its rail with DQS held {label}")
    arrivals, _ = tie.crossings(time, voltages["v(clk_rise)"], vdd / 2)
    arrivals = arrivals[arrivals > rise]
    if arrivals.size != 1:
        raise SimulationError(f"clk_rise rises {arrivals.size} times after the DQS rise of the state run, not once")
    return states, float(arrivals[0] - rise)


def nodeset(state):
    """.nodeset lines holding every node at its settled level."""
    items = [f"{node}={value:.6f}" for node, value in sorted(state.items())]
    return [".nodeset " + " ".join(items[index:index + 16]) for index in range(0, len(items), 16)]


PSRR_ATTEMPTS = ("nodeset", "supply ramp")


def psrr_name(dqs_high):
    return f"psrr_dqs_{'high' if dqs_high else 'low'}"


def psrr_deck(code, nodes, dqs_high, state, coarse=0, attempt="nodeset"):
    """Deck of the operating point and .ac PSRR of every node, DQS held in one state.

    The operating point starts from `state`, the settled state of static_states, or with the
    supplies ramped by a transient (optran), which is bounded in time. The table goes to
    psrr_dqs_high.txt or psrr_dqs_low.txt in the folder it runs in.
    """
    high, low = "dc {vddq}", "dc {0.4*vddq}"
    name = psrr_name(dqs_high)
    analyses = ["op",
                *[f"let level{index} = v({node})" for index, node in enumerate(nodes)],
                *[f"print level{index}" for index in range(len(nodes))],
                "ac dec 40 1e6 1e9",
                *[f"let psrr{index} = v({node})/v({SUPPLY_NODE})" for index, node in enumerate(nodes)],
                f"wrdata {name}.txt {' '.join(f'psrr{index}' for index in range(len(nodes)))}"]
    netlist, options = ([*nodeset(state)], []) if attempt == "nodeset" else ([], [OPTRAN])
    return deck(f"PSIJ of the strobe path: {name}",
                *bench(code, "dc {vdd} ac 1", (high, low) if dqs_high else (low, high), coarse),
                *netlist, ".control", "set numdgt=15", *options, *analyses, ".endc", includes=("rx_dqs.sp",))


def psrr_table(folder, name, values, nodes):
    """Frequency, PSRR of every node and its operating level from a finished PSRR deck in `folder`."""
    count = len(nodes)
    output = Path(folder) / f"{name}.txt"
    if not output.is_file():
        raise SimulationError(f"{name}: no PSRR table")
    table = np.loadtxt(output, ndmin=2)
    if table.shape[1] != 3 * count or not np.all(np.isfinite(table)):
        raise SimulationError(f"{name}: PSRR table has {table.shape[1]} columns, not {3 * count}, "
                              f"or a value that is not finite")
    missing = [node for index, node in enumerate(nodes) if f"level{index}" not in values]
    if missing:
        raise SimulationError(f"{name}: operating point of {missing[0]} missing")
    psrr = np.array([table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)])
    states = np.array([values[f"level{index}"] for index in range(count)])
    return table[:, 0], psrr, states


def static_psrr(code, nodes, dqs_high, folder, state, coarse=0, attempts=PSRR_ATTEMPTS):
    """Operating level and PSRR (node ripple over VDD ripple) of every node, DQS held in one state.

    Each attempt of `attempts` is run in `folder` until one gives a whole table.
    """
    name = psrr_name(dqs_high)
    for attempt in attempts:
        output = Path(folder) / f"{name}.txt"
        if output.is_file():
            output.unlink()
        try:
            values = run(psrr_deck(code, nodes, dqs_high, state, coarse, attempt), name, folder)
            found = psrr_table(folder, name, values, nodes)
        except SimulationError as failure:
            print(f"{name}: operating point from the {attempt} failed: {failure}")
            continue
        print(f"{name}: operating point from the {attempt}")
        return found
    raise SimulationError(f"{name}: no operating point, from the nodeset or with the supplies ramped")


def psrr_states(code, nodes, folder, states, coarse=0):
    """PSRR tables with DQS held high and held low, both decks side by side from their nodesets.

    A state whose table is incomplete is run once more with the supplies ramped. Where a deck
    fails outright, both states are run again one after the other, because a failed batch does
    not say which deck failed.
    """
    jobs = [(psrr_deck(code, nodes, dqs_high, states["high" if dqs_high else "low"], coarse), psrr_name(dqs_high))
            for dqs_high in (True, False)]
    try:
        outcomes = side_by_side(jobs, WORKERS)
    except SimulationError as failure:
        print(f"PSRR decks side by side: {failure}")
        return [static_psrr(code, nodes, dqs_high, folder, states["high" if dqs_high else "low"], coarse)
                for dqs_high in (True, False)]
    found = []
    for dqs_high, values in zip((True, False), outcomes):
        name = psrr_name(dqs_high)
        try:
            found.append(psrr_table(deck_folder(name), name, values, nodes))
            print(f"{name}: operating point from the nodeset")
        except SimulationError as failure:
            print(f"{name}: operating point from the nodeset failed: {failure}")
            found.append(static_psrr(code, nodes, dqs_high, deck_folder(name), states["high" if dqs_high else "low"],
                                     coarse, PSRR_ATTEMPTS[1:]))
    return found


def interpolate(frequency, values, points):
    logs, points = np.log10(frequency), np.log10(points)
    return np.array([np.interp(points, logs, row.real) + 1j * np.interp(points, logs, row.imag)
                     for row in np.atleast_2d(values)])


# TIE PART

RIPPLE_VECTORS = ["v(dqs_t)", "v(dqs_c)", "v(clk_rise)", "v(clk_fall)", f"v({SUPPLY_NODE})"]


def ripple_name(frequency):
    return f"tie_{frequency / 1e6:g}mhz"


def ripple_deck(code, frequency, coarse, state):
    """Deck of one ripple run on the path's VDD, as (text, name)."""
    supply = f"dc {{vdd}} sin({{vdd}} {RIPPLE} {frequency:g} 0 0 0)"
    name = ripple_name(frequency)
    return transient_deck(name, code, supply, SETTLE + TIE_LENGTH[frequency], RIPPLE_VECTORS, TIE_STEP[frequency],
                          coarse, state), name


def ripple_tie(frequency, vdd, latency, folder):
    """Sensitivity from TIE of clk_rise and clk_fall under ripple on the path's VDD, each against its DQS edge,
    from the finished ripple run in `folder`."""
    time, columns = tie.read_waveform(Path(folder) / f"{ripple_name(frequency)}.txt", len(RIPPLE_VECTORS))
    found = {}
    for (edge, launch), output in zip(launches(time, columns).items(), columns[2:4]):
        arrivals, _ = tie.crossings(time, output, vdd / 2)
        found[edge] = tie.edge_sensitivity(arrivals, launch, frequency, time, columns[4], PERIOD,
                                           latency=latency[edge], drift=TIE_DRIFT[frequency], start=SETTLE)
    return found


def plot(grid, curves, points, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for edge, colour in (("rise", "tab:blue"), ("fall", "tab:red")):
        axes.semilogx(grid, np.abs(curves[edge]), color=colour, label=f"eq. 8, {edge}")
        axes.semilogx(grid, np.abs(curves[edge, "stage"]), ":", color=colour, label=f"per stage, {edge}")
        axes.semilogx(FREQUENCIES, np.abs(points[edge]), "o", color=colour, label=f"TIE of transistors, {edge}")
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("|S| (ps/mV)")
    axes.set_title(f"Strobe-path PSIJ sensitivity, schematic, {corner_name}")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    path = ROOT / "doc" / "img" / "psij.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def strobe_model(code, vdd, folder, candidates, spent, coarse=0, seed=None, beside=()):
    """Sensitivity of each edge from PSRR, stage delays and the dc test, by eq. 8 and stage by stage.

    `seed` is the result of static_states for this code, run here when not given. The decks of
    `beside`, each (text, name), run side by side with the dc test. Returns both forms at the ripple
    frequencies, both on a grid of 1 to 300 MHz, T_p0 and the measures of each deck of `beside`."""
    # PSRR OF EVERY STAGE IN EACH STATIC STATE
    every = list(dict.fromkeys(candidates["rise"] + candidates["fall"]))
    states, path = seed or static_states(code, vdd, folder, coarse)
    (frequency, psrr_high, level_high), (_, psrr_low, level_low) = psrr_states(code, every, folder, states, coarse)
    logic = [min(abs(level), abs(vdd - level)) < RAIL * vdd and min(abs(other), abs(vdd - other)) < RAIL * vdd
             and (level > vdd / 2) != (other > vdd / 2) for level, other in zip(level_high, level_low)]
    nodes = {edge: [node for node in candidates[edge] if logic[every.index(node)]] for edge in OUTPUT}
    for edge in OUTPUT:
        if nodes[edge][-1] != OUTPUT[edge]:
            raise SimulationError(f"{OUTPUT[edge]} does not reach both rails in the static states")

    spent["psrr"] = cpu_seconds()

    # DC DELAY CHANGE AT THE SUPPLY EXTREMES
    vectors = ["v(dqs_t)", "v(dqs_c)"] + [f"v({node})" for node in every]
    steps, stop, windows = supply_steps(vdd, path)
    dc_deck = transient_deck("dc_steps", code, steps, stop, vectors, coarse=coarse, state=states["low"])
    _, *outcomes = side_by_side([(dc_deck, "dc_steps"), *beside], WORKERS)
    time, columns = tie.read_waveform(deck_folder("dc_steps") / "dc_steps.txt", len(vectors))
    delays = {}
    for edge, launch in launches(time, columns).items():
        final = level_high if edge == "rise" else level_low
        index = [every.index(node) for node in nodes[edge]]
        for label, (start, end) in windows.items():
            delays[edge, label] = stage_delays(time, [columns[2 + i] for i in index], vdd / 2,
                                               launch[(launch > start) & (launch < end)],
                                               [bool(final[i] > vdd / 2) for i in index])

    # MODEL, EQS. 4 TO 8
    model_points, stage_points, curves, t_p0 = {}, {}, {}, {}
    for edge in OUTPUT:
        index = [every.index(node) for node in nodes[edge]]
        final = level_high if edge == "rise" else level_low
        rising = [bool(final[i] > vdd / 2) for i in index]
        changes = [psij.dc_jitter_sensitivity(slow, fast, vdd + DC_STEP, vdd - DC_STEP)
                   for slow, fast in zip(delays[edge, "min"], delays[edge, "max"])]
        parts = psij.dc_parts(changes, rising)
        output_high = [level_high[i] > vdd / 2 for i in index]
        psrr_rise = np.array([psrr_high[i] if up else psrr_low[i] for i, up in zip(index, output_high)])
        psrr_fall = np.array([psrr_low[i] if up else psrr_high[i] for i, up in zip(index, output_high)])
        psrr_p = np.abs(psrr_rise[:, 0])
        rise_norm = np.array([psij.normalised(row, peak) for row, peak in zip(psrr_rise, psrr_p)])
        fall_norm = np.array([psij.normalised(row, peak) for row, peak in zip(psrr_fall, psrr_p)])
        t_p0[edge] = float(np.sum(delays[edge, "nom"]))

        def model(points, each=False):
            shapes = (interpolate(frequency, rise_norm, points), interpolate(frequency, fall_norm, points))
            if each:
                return psij.sensitivity_per_stage(points, parts, *shapes, rising, delays[edge, "nom"])
            return psij.sensitivity(points, parts, *shapes, rising, t_p0[edge])

        model_points[edge] = model(np.array(FREQUENCIES))
        stage_points[edge] = model(np.array(FREQUENCIES), each=True)
        curves[edge] = model(GRID)
        curves[edge, "stage"] = model(GRID, each=True)
        print(f"{edge}: T_p0 {t_p0[edge] * 1e12:.1f} ps over {len(rising)} stages ({sum(rising)} rising), "
              f"S(0) {-sum(changes):.4f} ps/mV")
        shape = interpolate(frequency, np.where(np.array(rising)[:, None], rise_norm, fall_norm), [FREQUENCIES[-1]])
        for node, delay, change, part, up, value in zip(nodes[edge], delays[edge, "nom"], changes, parts, rising,
                                                        shape[:, 0]):
            print(f"  {node:20s} {'rise' if up else 'fall'}  delay {delay * 1e12:6.1f} ps  dc change {change:.4f}  "
                  f"dc part {part:.4f} ps/mV  PSRR' at 300 MHz {abs(value):.3f} {np.angle(value, deg=True):6.1f} deg")
    return model_points, stage_points, curves, t_p0, outcomes


# MAIN

def main():
    began = monotonic()
    where = corner()
    folder = where["dir"]
    vdd = where["vdd"]

    # TRAINED CODES
    codes = training.lane_codes(where)
    coarse, code = codes["coarse"], codes["delay_code"]
    print(f"trained strobe path: coarse {coarse}, fine code {code}, alignment {codes['alignment']}")
    candidates = chain_candidates(where["netlist"].read_text(), coarse)

    spent = {"training": cpu_seconds()}

    seed = static_states(code, vdd, folder, coarse)
    ripple = [ripple_deck(code, frequency_hz, coarse, seed[0]["low"]) for frequency_hz in FREQUENCIES]
    model_points, stage_points, curves, t_p0, _ = strobe_model(code, vdd, folder, candidates, spent, coarse, seed,
                                                               ripple)
    spent["dc test and ripple"] = cpu_seconds()

    # TIE UNDER RIPPLE
    measured_points = {"rise": [], "fall": []}
    for frequency_hz in FREQUENCIES:
        found = ripple_tie(frequency_hz, vdd, t_p0, deck_folder(ripple_name(frequency_hz)))
        for edge in OUTPUT:
            measured_points[edge].append(found[edge])

    # FIGURES
    # error_pct judges eq. 8's single average; the per-stage form is printed beside it
    print("edge  ripple   eq. 8 (ps/mV)      per stage (ps/mV)  TIE (ps/mV)        error eq. 8  per stage")
    for edge in OUTPUT:
        for frequency_hz, model_value, stage_value, tie_value in zip(
                FREQUENCIES, model_points[edge], stage_points[edge], measured_points[edge]):
            error = [abs(value - tie_value) / abs(tie_value) * 100 for value in (model_value, stage_value)]
            print(f"{edge:4s}  {frequency_hz / 1e6:3g} MHz  {model_value:.4f}  {stage_value:.4f}  {tie_value:.4f}  "
                  f"{error[0]:5.1f} %  {error[1]:5.1f} %")
    if os.environ.get("KAWDDR_PLOTS") == "1":
        plot(GRID, curves, measured_points, where["name"])
    report("coarse", coarse)
    report("delay_code", code)
    report("error_pct", psij.agreement_error([*model_points["rise"], *model_points["fall"]],
                                             [*measured_points["rise"], *measured_points["fall"]]))
    report("strobe_peak_ps_per_mv", max(psij.peak(curves["rise"]), psij.peak(curves["fall"])))
    report("stage_error_pct", psij.agreement_error([*stage_points["rise"], *stage_points["fall"]],
                                                   [*measured_points["rise"], *measured_points["fall"]]))
    report("s_tie_rise_10mhz_ps_per_mv", abs(measured_points["rise"][0]))
    report("s_tie_fall_10mhz_ps_per_mv", abs(measured_points["fall"][0]))
    marks = list(spent.values())
    phases = ", ".join(f"{name} {now - before:.0f} s"
                       for name, before, now in zip(spent, [0.0] + marks[:-1], marks))
    print(f"cpu time {cpu_seconds():.0f} s ({phases}), wall time {monotonic() - began:.0f} s")


def cpu_seconds():
    """CPU time of this bench and of the ngspice runs it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, tie.TieError, psij.PsijError) as failure:
        print(f"psij bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
