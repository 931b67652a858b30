import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from kawddr import delay_code, dram, eye, lane_timing, parameters, prbs, spice, supply_fit, training, write_model
from kawddr.waveform import WaveformError, crossings
from kawddr.spice import SimulationError, report, require

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as model_bench  # noqa: E402

UI = 625e-12
WORD = 8 * UI
EDGE = 40e-12
CLOCK_OHM = 50.0
STATIC_OHM = 1e3
WRITE_BITS = 64
NEIGHBOURS = 7
# The seven neighbours play two phases of PRBS7, four and three copies on one instance each, which takes
# their transistors from 2,912 to 832. The two phases give the same count of ones and of transitions, within
# 0.5 %, as the seven phases 18, 36 ... 126 over the lane's write and read bits.
NEIGHBOUR_GROUPS = [(22, 4), (107, 3)]   # PRBS7 offset, copies
LEVELS = ["channel.sp", "dram.sp", "pdn.sp", "neighbours.sp",
          "tx_dq.sp", "tx_dqs.sp", "rx_dq.sp", "rx_dqs.sp", "slice_lane.sp"]

# SERIALISER AND DEMULTIPLEXER TIMING
TX_LATENCY_UI = 10         # bit 0 of a word leaves the serialiser this long after the ck200 edge that latches it
TX_DATA_LEAD_UI = 4        # word inputs change on the ck200 falling edge before
RX_WORD_ORDER = ["qr0", "qf0", "qr1", "qf1", "qr2", "qf2", "qr3", "qf3"]
# The run goes on this long after the last FIFO write, so the write edge that an extra word would bring
# falls inside it.
FIFO_WATCH = WORD + UI

# SEQUENCE
CLOCK_START = 0.3e-9        # first rising edge of ck200, ck400 and ck800
FIRST_WORD = 1              # word 0 is the write preamble
OFF_WORD = FIRST_WORD + 9   # the last word sent, a postamble
LAST_WORD = FIRST_WORD + WRITE_BITS // 8 - 1
DRAM_READ_AHEAD = 0.5 * UI  # termination to driver, ahead of the static preamble
READ_PREAMBLE_UI = training.PREAMBLE_UI  # static part, where the gate opens

# flush_en reaches the flush latch this long after the logic's ck800 edge, as a flop gives it. On the edge
# itself it would race the latch that the same ck800 edge closes.
FLUSH_CLOCK_TO_OUTPUT = 100e-12

# the logic's read sequence, each a time after the read command
SEQUENCE = ["odt_on", "odt_off", "preamp_on", "preamp_off", "enable", "disable", "release", "reset",
            "flush_on", "flush_off"]

# STROBE SWEEP
SWEEP_PULSES = 3            # rising strobe edges after the preamble
FLIGHT_LIMIT = 0.9e-9       # channel flight time the sweep deck allows for, against 750 ps at tt
FOLLOW_SPREAD = 0.1 * UI    # largest spread of the later strobe-to-clk_rise delays of one code
LONGEST_DELAY = 4.5e-9      # strobe delay the sweep deck allows for, against 3.72 ns at ss, coarse high and code 127 on the extracted line
COARSE_SETTINGS = (0, 1)    # the sweep deck runs each code at both, since training can pick either
SHRUNK = 0.9                # a clk_rise pulse below this fraction of VDD is reported

# The lane transient's largest step. A 40 ps step cut the accepted points by 29 % but the Newton
# iterations, which set the run time, by 5 %, and it moved the write eye by several percent.
LARGEST_STEP = 20e-12

# WRITE RECEIVER MASK
MASK_WINDOW_UI = 0.55
MASK_HEIGHT_V = 0.2


def schedule(codes):
    """Times (s) of the lane's sequence: the write's end, the read command, the logic's enables after it and
    the DRAM's read.

    drive_en falls codes["drive_off_s"] after the ck200 edge that latches the last written word and reaches
    the slices TX_LATENCY_UI later, through the serialiser, half a UI later still on DQS, whose serialiser
    runs on the DQS clocks. The read command is the earliest ck200 rising edge whose termination comes on
    after both drivers are off. The DRAM drives bit 0 (latency - 1) ck200 cycles after the command, and its
    strobe reaches the pad one flight time after each drive edge, as in the logic's read-path model. Its
    drivers let go of the bus once the postamble ends. rcv_en opens and closes codes["round_trip_s"] after
    the logic's edges (gate_open and gate_close), the bound on the gate's round trip from the strobe port
    to the sampling flop and from the gate flop to rcv_en. Every other enable keeps the logic's time.
    """
    last_word = CLOCK_START + LAST_WORD * WORD
    turn = last_word + codes["drive_off_s"] + TX_LATENCY_UI * UI
    dqs_turn = turn + UI / 2
    edges = math.ceil((dqs_turn - codes["odt_on_s"] - CLOCK_START) / WORD - 1e-6)
    command = CLOCK_START + max(edges, 0) * WORD
    first_read = command + (codes["latency"] - 1) * WORD
    preamble = first_read - (READ_PREAMBLE_UI + codes["read_toggles"]) * UI
    last_read = first_read + codes["burst_bits"] * UI
    times = {"last_word": last_word, "turn": turn, "dqs_turn": dqs_turn, "command": command,
             "read_at": preamble - DRAM_READ_AHEAD, "preamble": preamble,
             "first_edge": preamble + READ_PREAMBLE_UI * UI, "first_read": first_read, "last_read": last_read,
             "dram_release": last_read + training.POSTAMBLE_UI * UI}
    for name in SEQUENCE:
        times[name] = command + codes[f"{name}_s"]
    times["gate_open"] = times["enable"] + codes["round_trip_s"]
    times["gate_close"] = times["disable"] + codes["round_trip_s"]
    if not (dqs_turn <= times["odt_on"] < dqs_turn + WORD):
        raise SimulationError(f"the termination comes on {(times['odt_on'] - dqs_turn) * 1e12:.0f} ps after the "
                              f"DQS driver turns off, not within one ck200 cycle after it")
    return times


def read_origin(alignment, toggles):
    """Received bit, counted from the first strobe edge after the divider release, that holds read bit 0.

    Delayed strobe edge j samples data bit j + alignment, and the first edge comes `toggles` UI ahead of
    bit 0.
    """
    return toggles - alignment


def includes():
    return [f".include {spice.ROOT / 'spice' / name}" for name in LEVELS]


def delay_bits(code):
    """Row and column levels of a delay code, row7..row0 and col15..col0."""
    bits = delay_code.levels(code)
    return [bits[f"row{row}"] for row in range(7, -1, -1)], [bits[f"col{col}"] for col in range(15, -1, -1)]


def lane_deck(title, *parts):
    return spice.deck(title, *includes(), *parts)


def source(name, node, wave, ohm):
    return [f"V{name} {node}_src 0 {wave}", f"R{name} {node}_src {node} {ohm}"]


def static(name, node, level):
    return source(name, node, f"dc {level}", STATIC_OHM)


def steps(points, edge=EDGE):
    """PWL of a logic level that steps at the given (time, value) changes with linear edges."""
    text = [f"0 {points[0][1]}"]
    for (time, value), (_, before) in zip(points[1:], points[:-1]):
        text.append(f"{time - edge / 2:.6g} {before} {time + edge / 2:.6g} {value}")
    return "pwl(" + " ".join(text) + ")"


def on_during(spans):
    """PWL of an enable that is high over the given [start, end) spans, merged where they touch, and low
    elsewhere."""
    merged = []
    for begin, end in sorted(spans):
        if merged and begin <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([begin, end])
    points = [(0, "{vdd}" if merged and merged[0][0] <= 0 else 0)]
    for begin, end in merged:
        if begin > 0:
            points.append((begin, "{vdd}"))
        if math.isfinite(end):
            points.append((end, 0))
    return steps(points)


def print_sequence(timing, flight, stop):
    """The lane's sequence in ns and in UI from the read command's ck200 edge."""
    command = timing["command"]
    events = [("last written word latched", timing["last_word"]), ("DQ drivers off", timing["turn"]),
              ("DQS drivers off", timing["dqs_turn"])]
    events += [(name, timing[name]) for name in SEQUENCE]
    events += [("rcv_en rises", timing["gate_open"]), ("rcv_en falls", timing["gate_close"])]
    events += [("DRAM termination to driver", timing["read_at"]), ("static preamble at the pad", timing["preamble"] + flight),
               ("first preamble toggle at the pad", timing["first_edge"] + flight),
               ("first data bit at the pad", timing["first_read"] + flight),
               ("postamble at the pad", timing["last_read"] + flight),
               ("DRAM drivers off", timing["dram_release"]),
               ("DRAM drivers off at the pad", timing["dram_release"] + flight), ("end of the run", stop)]
    print(f"lane sequence: read command at {command * 1e9:.4f} ns; " + ", ".join(
        f"{name} {moment * 1e9:.4f} ns ({(moment - command) / UI:+.2f} UI)" for name, moment in events
        if math.isfinite(moment)), flush=True)


def gate_margins(timing, flight):
    """Time (s) from rcv_en's rise at the receiver to the first preamble toggle at the pad, and from its
    fall to the DRAM's release of DQS at the pad. A negative margin is a gate that opens after the first
    toggle or closes after the release."""
    return (timing["first_edge"] + flight - timing["gate_open"],
            timing["dram_release"] + flight - timing["gate_close"])


def print_gate(timing, codes, stop):
    """rcv_en at the logic's times and where the lane places it, and the close against the DRAM's release
    of DQS at the pad."""
    command, late = timing["command"], codes["round_trip_s"]
    released = timing["dram_release"] + codes["flight_s"]
    print(f"read gate: the logic opens rcv_en {(timing['enable'] - command) / UI:.2f} UI and closes it "
          f"{(timing['disable'] - command) / UI:.2f} UI after the read command; with the round trip of "
          f"{late * 1e12:.0f} ps the lane places them at {(timing['gate_open'] - command) / UI:.2f} and "
          f"{(timing['gate_close'] - command) / UI:.2f} UI, and the close comes "
          f"{abs(released - timing['gate_close']) * 1e12:.0f} ps "
          f"{'before' if released >= timing['gate_close'] else 'after'} the DRAM lets go of DQS at the pad; "
          f"flush_en {(timing['flush_on'] - command) / UI:.2f} to {(timing['flush_off'] - command) / UI:.2f} UI "
          f"and {FLUSH_CLOCK_TO_OUTPUT * 1e12:.0f} ps; "
          f"the run ends at {(stop - command) / UI:.2f} UI", flush=True)


def smooth_bits(name, node, bits, start, high):
    """Bench driver node for a bit stream at one UI a bit: tanh edges of 40 ps (10 to 90 %) centred on the
    boundaries, the first level held before start. Smooth edges leave the time step to the circuit, where
    a PWL corner at every boundary would cut it."""
    tau = EDGE / 2.197
    terms = [f"{bits[0]}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            sign = "+" if bits[index] else "-"
            terms.append(f"{sign}0.5*(1+tanh((time-{start + index * UI:.6g})/{tau:.4g}))")
    lines = [f"B{name} {node} 0 V={{{high}}}*({terms[0]}"]
    lines += [f"+ {term}" for term in terms[1:]]
    lines[-1] += ")"
    return lines


def clock(name, node, period, delay, invert):
    """Bench clock with rising edges (falling if inverted) centred at delay + k * period, 40 ps edges."""
    gain = 2.197 * period / (2 * math.pi * EDGE)
    sign = "-" if invert else ""
    return [f"B{name} {node}_src 0 V={{vdd}}*0.5*(1+tanh({sign}{gain:.5g}*sin(2*pi*(time-{delay:.6g})/{period:.6g})))",
            f"R{name} {node}_src {node} {CLOCK_OHM}"]


def print_nodes(nodes):
    """Control lines that print each node voltage as `node = value`."""
    return [f"let {node} = v({node})" for node in nodes] + ["print " + " ".join(nodes)]


def code_bits(value, width=6):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


# BLOCK DECKS FOR TRAINING
# The logic's training reads the read levels, the Vref taps and the strobe delays from these decks.

ZQ_BITS = 7


def sweep_vref(pull_up_code, vddq):
    """DAC code nearest the centre of the read levels: VDDQ and the DRAM's 40 ohm against the ODT."""
    bits = code_bits(pull_up_code, ZQ_BITS)
    gates = " ".join(["low"] + ["low" if bit else "high" for bit in bits]) + " " + " ".join(["low"] * (ZQ_BITS + 1))
    lines = ["Vq vq 0 {vddq}", "Vlow low_src 0 0", "Rlow low_src low 100", "Vhigh high_src 0 {vddq}",
             "Rhigh high_src high 100", "Rdrive read 0 40"]
    lines += [f"Xodt{slice_} {gates} read vq 0 tx_slice" for slice_ in range(4)]
    for bit in range(6):
        lines += [f"Vcode{bit} code{bit}_src 0 0", f"Rcode{bit} code{bit}_src code{bit} {STATIC_OHM}"]
    lines.append("Xdac code5 code4 code3 code2 code1 code0 vref vq 0 rx_vref_dac")
    lines += [".control", "op", *print_nodes(["read"]), "set high = $&v(vq)"]
    for code in range(64):
        for index, bit in enumerate(code_bits(code)):
            lines.append(f"alter vcode{5 - index} dc = {'$high' if bit else 0}")
        lines += ["op", f"let vref{code} = v(vref)", f"print vref{code}"]
    lines.append(".endc")
    values = spice.run(lane_deck("Vref DAC sweep against the read levels", *lines), "lane_vref")
    (low,) = require(values, "read")
    taps = np.array(require(values, *[f"vref{code}" for code in range(64)]))
    centre = 0.5 * (vddq + low)
    return int(np.argmin(abs(taps - centre))), low


def strobe_deck(settings, vref):
    """rx_dqs at each (coarse setting, code) on one DQS pad pair behind the channel, the DRAM driving a
    strobe, each loaded with the samplers and demultiplexers of the whole byte."""
    start = 0.3e-9
    lines = ["Vq vq 0 {vddq}", "Vd vd 0 {vdd}"]
    bits = [1] * 2 + [0] * 2 + [1 - index % 2 for index in range(2 * SWEEP_PULSES)]
    complement = [1] * 4 + [index % 2 for index in range(2 * SWEEP_PULSES)]
    lines += smooth_bits("drive_t", "drive_t", bits, start, "vddq")
    lines += smooth_bits("drive_c", "drive_c", complement, start, "vddq")
    lines += ["Xdram far_t far_c drive_t drive_c vq dram_dqs read_at=0.05n",
              "Xch_t pad_t far_t dq_channel", "Xch_c pad_c far_c dq_channel",
              "Rodt_t pad_t vq 60", "Rodt_c pad_c vq 60"]
    lines += static("en", "en", "{vdd}")
    lines += static("flush", "flush_en", 0)
    lines += clock("ck800", "ck800", 2 * UI, start, False)
    lines += source("rst", "rst", steps([(0, "{vdd}"), (start + 3 * UI, 0)]), STATIC_OHM)
    lines += ["Vlow low_src 0 0", "Rlow low_src low 100", "Vhigh high_src 0 {vdd}", "Rhigh high_src high 100"]

    # eight quiet DQ pads behind their 60 ohm DRAM terminations, and Vref
    lines += ["Rquiet quiet vq 7.5", "Cquiet quiet 0 1.6p"]
    lines += static("vref", "vref", f"{vref:.6g}")
    lines.append("Cvref vref 0 13.5p")
    for index, (coarse, code) in enumerate(settings):
        rows, cols = delay_bits(code)
        pins = " ".join("high" if bit else "low" for bit in [coarse] + rows + cols)
        lines.append(f"Xs{index} pad_t pad_c en flush_en ck800 {pins} rst rise{index} fall{index} c2r{index} c4r{index} "
                     f"c2f{index} c4f{index} vd 0 rx_dqs")
        lines += [f"Xsr{index} quiet vref rise{index} sr{index} srb{index} vd 0 rx_sampler m=8",
                  f"Xsf{index} quiet vref fall{index} sf{index} sfb{index} vd 0 rx_sampler m=8",
                  f"Xdr{index} sr{index} c2f{index} c4f{index} qr3_{index} qr2_{index} qr1_{index} qr0_{index} "
                  f"vd 0 rx_demux m=8",
                  f"Xdf{index} sf{index} c2r{index} c4r{index} qf3_{index} qf2_{index} qf1_{index} qf0_{index} "
                  f"vd 0 rx_demux m=8",
                  f"Cwire_sr{index} sr{index} 0 32f", f"Cwire_sf{index} sf{index} 0 32f",
                  f"Cwire_rise{index} rise{index} 0 4f", f"Cwire_fall{index} fall{index} 0 4f"]
    last_edge = start + (len(bits) - 2) * UI
    stop = last_edge + FLIGHT_LIMIT + LONGEST_DELAY + 1.5 * UI
    saves = " ".join(f"v(rise{index})" for index in range(len(settings)))
    lines += [".options method=trap klu", ".control", "set numdgt=15",
              f"save v(drive_t) v(drive_c) v(pad_t) v(pad_c) {saves}", f"tran 20p {stop:.6g}",
              f"wrdata strobe.txt v(drive_t,drive_c) v(pad_t,pad_c) {saves}", ".endc"]
    return lines, start + 4 * UI, stop


def strobe_delays(codes, vdd, vref, name):
    """Delay from the strobe crossing at the pad to clk_rise at the last rising edge at each code with the
    coarse setting low, the flight time, and the lowest clk_rise pulse and the number of lost and shrunk
    pulses over the codes at every coarse setting."""
    settings = [(coarse, code) for coarse in COARSE_SETTINGS for code in codes]
    print("strobe sweep deck: codes " + ", ".join(str(code) for code in codes) + " at coarse "
          + " and ".join("high" if coarse else "low" for coarse in COARSE_SETTINGS), flush=True)
    lines, first_edge, stop = strobe_deck(settings, vref)
    spice.run(lane_deck("Strobe path delay sweep", *lines), name)
    time, columns = spice.read_columns(spice.corner()["dir"] / "strobe.txt", 2 + len(settings))
    launched = crossings(time, columns[0], 0.0, rising=True)
    edges = crossings(time, columns[1], 0.0, rising=True)
    launched = launched[launched > first_edge - UI / 2]
    edges = edges[edges > first_edge - UI / 2]
    if edges.size != SWEEP_PULSES or launched.size != SWEEP_PULSES:
        raise SimulationError(f"the strobe shows {launched.size} rising edges at the DRAM and {edges.size} at the "
                              f"pad, not {SWEEP_PULSES}")
    flight = edges[2] - launched[2]
    if np.max(edges - launched) > FLIGHT_LIMIT:
        raise SimulationError(f"a flight time of {np.max(edges - launched) * 1e12:.0f} ps passes the "
                              f"{FLIGHT_LIMIT * 1e12:.0f} ps that the sweep deck allows for")
    delays, lowest, counts = [], vdd, {"lost": 0, "shrunk": 0}
    for (coarse, code), column in zip(settings, columns[2:]):
        label = f"code {code} at coarse {'high' if coarse else 'low'}"
        rise = crossings(time, column, vdd / 2, rising=True)
        rise = rise[rise > edges[0]]
        if rise.size == 0:
            raise SimulationError(f"{label}: clk_rise never crosses half VDD after the first strobe edge, "
                                  f"its highest level is {column[time > edges[0]].max():.3f} V of {vdd:.3f} V")
        steady = lane_timing.steady_delay(edges, rise)
        if steady > LONGEST_DELAY:
            raise SimulationError(f"{label}: a strobe delay of {steady * 1e12:.0f} ps passes the "
                                  f"{LONGEST_DELAY * 1e12:.0f} ps that the sweep deck runs past the last pad edge")

        # each pad edge's pulse, found one steady delay later
        heights = lane_timing.pulse_heights(time, column, edges, steady, UI)
        for edge, height in enumerate(heights, start=1):
            if height < SHRUNK * vdd:
                kind = "lost" if height < vdd / 2 else "shrunk"
                counts[kind] += 1
                print(f"{label}: the clk_rise pulse of strobe edge {edge} at the pad is {kind}, it reaches "
                      f"{height:.3f} V of {vdd:.3f} V", file=sys.stderr)
        lowest = min(lowest, heights.min())

        # pair strobe and clk_rise edges in order where no pulse is lost, since the delay can pass a strobe period.
        # A lost or extra edge moves a pair by a UI or more; the first pulses after the static preamble still
        # settle by a few tens of ps at ss on the extracted line (21 ps from the second to the third at coarse high
        # and code 127), which the delay of the last one takes as the steady delay
        if np.all(heights >= vdd / 2):
            pairs = rise[:SWEEP_PULSES] - edges[:rise.size]
            if rise.size < SWEEP_PULSES or np.ptp(pairs[1:]) > FOLLOW_SPREAD or np.any(pairs <= 0):
                raise SimulationError(f"{label}: clk_rise does not follow the strobe, delays "
                                      f"{np.round(pairs * 1e12)} ps")
        if coarse == COARSE_SETTINGS[0]:
            delays.append(steady)
    return np.array(delays), flight, lowest, counts


def find_codes(where):
    """Codes and read sequence of the lane from the logic's training on its loop models at this corner,
    with the DRAM's burst length from the logic."""
    codes = training.lane_codes(where)
    codes["burst_bits"] = 8 * training.rtl_parameter("BYTES", "burst_seq.sv")
    if codes["read_toggles"] < codes["largest_alignment"]:
        raise SimulationError(f"the logic trains alignments up to {codes['largest_alignment']} UI, and the DRAM "
                              f"toggles only {codes['read_toggles']} UI ahead of bit 0")
    return codes


# MODEL

def model_eye(where, codes):
    """The model's far-end write eye of DQ0 on the lane's PRBS7, from block runs at the lane's ZQ codes."""
    folder = where["dir"]
    model_bench.write_blocks(folder, where["vdd"], where["vddq"], codes={"pu_code": codes["pu_code"],
                                                                         "pd_code": codes["pd_code"]})
    eyes, _ = write_model.write_eye(folder, write_model.build(folder))
    return eyes[0]


# LANE

def lane(codes, where):
    vdd, vddq = where["vdd"], where["vddq"]
    pu_code, pd_code = codes["pu_code"], codes["pd_code"]
    sent = prbs.prbs7(WRITE_BITS + codes["burst_bits"])
    word_time = lambda word: CLOCK_START + word * WORD
    # A node named like a parameter (vdd) on a subcircuit line of 100 ports or more is replaced by the value.
    lines = ["Vvdd vdd_board 0 {vdd}", "Vvddq vddq_board 0 {vddq}", "Vdram dram_vddq 0 {vddq}"]

    # clocks
    for prefix, shift in (("", 0.0), ("dqs_", UI / 2)):
        for name, period in (("ck200", 8 * UI), ("ck400", 4 * UI), ("ck800", 2 * UI)):
            lines += clock(f"{prefix}{name}", f"{prefix}{name}", period, CLOCK_START + shift, False)
            lines += clock(f"{prefix}{name}b", f"{prefix}{name}b", period, CLOCK_START + shift, True)

    # write words
    words = {FIRST_WORD + index: sent[8 * index:8 * index + 8] for index in range(WRITE_BITS // 8)}
    for bit in range(8):
        dq = [(0, 1)] + [(word_time(word) - TX_DATA_LEAD_UI * UI, words.get(word, [1] * 8)[bit])
                         for word in range(1, OFF_WORD + 1)]
        strobe_t = [(0, 0)] + [(word_time(word) - TX_DATA_LEAD_UI * UI, 1 - bit % 2 if word in words else 0)
                               for word in range(1, OFF_WORD + 1)]
        for name, points in (("d", dq), ("dt", strobe_t), ("dc", [(time, 1 - value) for time, value in strobe_t])):
            points = [(time, f"{{vdd*{value}}}") for time, value in points]
            lines += source(f"{name}{bit}", f"{name}{bit}", steps(points), CLOCK_OHM)

    # turnaround: drive_en through the serialisers, termination and receiver at the logic's own times
    timing = schedule(codes)
    turn, first_read = timing["turn"], timing["first_read"]
    termination = (timing["odt_on"], timing["odt_off"])
    for prefix, off in (("", turn), ("dqs_", timing["dqs_turn"])):
        drive = (0.0, off)
        for group, spans in (("quad", {"odt": [termination], "pu_on": [drive, termination], "pd_on": [drive]}),
                             ("pair", {"odt": [], "pu_on": [drive], "pd_on": [drive]})):
            for name, on in spans.items():
                lines += source(f"{prefix}{name}_{group}", f"{prefix}{name}_{group}", on_during(on), STATIC_OHM)
    lines += source("preamp_en", "preamp_en", on_during([(timing["preamp_on"], timing["preamp_off"])]), STATIC_OHM)
    lines += source("rcv_en", "rcv_en", on_during([(timing["gate_open"], timing["gate_close"])]), STATIC_OHM)
    lines += source("div_rst", "div_rst", on_during([(0.0, timing["release"]), (timing["reset"], math.inf)]),
                    STATIC_OHM)

    # read at the DRAM: the logic's whole burst and a normal postamble, after which both drivers let go of
    # the bus and only the controller's termination holds it
    read_at, release = timing["read_at"], timing["dram_release"]
    count, toggles = codes["burst_bits"], codes["read_toggles"]
    idle = int(np.ceil(first_read / UI)) + 1
    start = first_read - idle * UI
    read_bits = sent[WRITE_BITS:WRITE_BITS + count]
    strobe = dram.strobe(count, READ_PREAMBLE_UI, toggles) + [0] * training.POSTAMBLE_UI
    lead = [1] * (idle - READ_PREAMBLE_UI - toggles)
    lines += smooth_bits("drive_dq", "drive_dq", [1] * idle + read_bits + [1], start, "vddq")
    lines += smooth_bits("drive_t", "drive_t", lead + strobe, start, "vddq")
    lines += smooth_bits("drive_c", "drive_c", lead + [1 - bit for bit in strobe], start, "vddq")
    lines += [f"Xdram_dq far drive_dq dram_vddq dram_dq read_at={read_at:.6g} release_at={release:.6g}",
              f"Xdram_dqs far_t far_c drive_t drive_c dram_vddq dram_dqs read_at={read_at:.6g} release_at={release:.6g}",
              "Xch_dq pad far dq_channel", "Xch_t pad_t far_t dq_channel", "Xch_c pad_c far_c dq_channel"]

    # codes
    rows, cols = delay_bits(codes["delay_code"])
    lines += static("coarse", "coarse", "{vdd}" if codes["coarse"] else 0)
    for name, bits in (("pu_code", code_bits(pu_code, ZQ_BITS)), ("pd_code", code_bits(pd_code, ZQ_BITS)),
                       ("vref_code", code_bits(codes["vref_code"])), ("row", rows), ("col", cols)):
        for index, bit in enumerate(bits):
            lines += static(f"{name}{len(bits) - 1 - index}", f"{name}{len(bits) - 1 - index}", "{vdd}" if bit else 0)

    # neighbour groups on VDDQ and VSSQ, each at its own phase of the pattern, writing and then reading with the lane
    for group, (offset, copies) in enumerate(NEIGHBOUR_GROUPS):
        lines.append(f"Xneighbour{group} dram_vddq 0 vddq_die vssq_die neighbour_dq offset={offset} copies={copies} "
                     f"start={CLOCK_START + TX_LATENCY_UI * UI:.6g} read_start={first_read:.6g} turn={turn:.6g} "
                     f"odt_on={timing['odt_on']:.6g} read_at={read_at:.6g} pu_code={pu_code} pd_code={pd_code}")

    # The seven other DQ read paths sit on one pad held at VDDQ by their DRAM terminations (60 ohm each, with
    # their pads). They are there for their loads on the strobe clocks, divider outputs and Vref, and their
    # data would need seven more channels and DRAM drivers; their supply current is in the neighbours.
    lines += [f"Rterm_others others_pad dram_vddq {60 / NEIGHBOURS:.4g}", f"Cpad_others others_pad 0 {0.2 * NEIGHBOURS:.3g}p"]

    # flush at the logic's times
    flush = (timing["flush_on"] + FLUSH_CLOCK_TO_OUTPUT, timing["flush_off"] + FLUSH_CLOCK_TO_OUTPUT)
    lines += source("flush", "flush_en", on_during([flush]), STATIC_OHM)

    ports = ["pad", "pad_t", "pad_c", "others_pad"]
    ports += [f"d{bit}" for bit in range(8)] + [f"dt{bit}" for bit in range(8)] + [f"dc{bit}" for bit in range(8)]
    ports += ["ck200", "ck200b", "ck400", "ck400b", "ck800", "ck800b"]
    ports += ["dqs_ck200", "dqs_ck200b", "dqs_ck400", "dqs_ck400b", "dqs_ck800", "dqs_ck800b"]
    for prefix in ("", "dqs_"):
        ports += [f"{prefix}{name}_{group}" for name in ("odt", "pu_on", "pd_on") for group in ("quad", "pair")]
    ports += ["rcv_en", "flush_en", "div_rst", "preamp_en"]
    ports += [f"pu_code{bit}" for bit in range(ZQ_BITS - 1, -1, -1)] + [f"pd_code{bit}" for bit in range(ZQ_BITS - 1, -1, -1)]
    ports += [f"vref_code{bit}" for bit in range(5, -1, -1)]
    ports += ["coarse"] + [f"row{bit}" for bit in range(7, -1, -1)] + [f"col{bit}" for bit in range(15, -1, -1)]
    ports += ["qr3", "qr2", "qr1", "qr0", "qf3", "qf2", "qf1", "qf0", "ck4_rise", "ck4_fall"]
    ports += ["vddq_die", "vssq_die", "vdd_board", "0", "vddq_board", "0"]
    lines.append("Xlane " + " ".join(ports) + " slice_lane")

    # The last flush pulse starts by flush_en's fall and reaches clk_rise about alignment + 0.7 UI later,
    # and its ck4_rise edge writes the last word. The run allows two UI more for that and then FIFO_WATCH.
    stop = max(timing["gate_close"] + UI, timing["flush_off"] + (codes["alignment"] + 3) * UI + FIFO_WATCH)
    print_sequence(timing, codes["flight_s"], stop)
    print_gate(timing, codes, stop)
    probes = ["v(pad)", "v(far)", "v(far_t)", "v(far_c)", "v(xlane.clk_rise)", "v(xlane.clk_fall)",
              "v(xlane.xrx_dq.amp_p)", "v(xlane.xrx_dq.amp_n)", "v(ck4_rise)"] + [f"v({name})" for name in RX_WORD_ORDER]
    currents = ["@r.xlane.rgrid_dq_vdd[i]", "@r.xlane.rgrid_dq_vddq[i]",
                "@r.xlane.rgrid_dqs_vdd[i]", "@r.xlane.rgrid_dqs_vddq[i]"]
    lines += [".options method=trap chgtol=1e-12 klu", ".control", "set numdgt=15",
              "save " + " ".join(probes + currents),
              f"tran {LARGEST_STEP:.3g} {stop:.6g} 0 {LARGEST_STEP:.3g}",
              "wrdata lane.txt " + " ".join(probes + currents),
              "rusage time totiter traniter tranpoints trantrycut", ".endc"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(lane_deck("Lane: PRBS7 written through DQ0 and read back", *lines), "lane")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    time, columns = spice.read_columns(where["dir"] / "lane.txt", len(probes) + len(currents))
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return dict(zip(probes + currents, columns)), time, dict(first_read=first_read, release=timing["release"],
                                                             turn=turn, sent=sent, read_count=count, cpu=cpu,
                                                             stop=stop)


def write_figures(time, waves, sent, vdd, vddq):
    near, far = waves["v(pad)"], waves["v(far)"]
    # the pad idles high before bit 0, which is a zero
    begin = CLOCK_START + FIRST_WORD * WORD + (TX_LATENCY_UI - 4) * UI
    window = (time > begin) & (time < begin + (WRITE_BITS + 8) * UI)
    middle = 0.5 * (far[window].max() + far[window].min())
    near_edge = crossings(time, near, middle, rising=False)
    far_edge = crossings(time, far, middle, rising=False)
    near_edge, far_edge = near_edge[near_edge > begin], far_edge[far_edge > begin]
    if near_edge.size == 0 or far_edge.size == 0:
        raise SimulationError("the written pattern never reaches the pads")
    written = sent[:WRITE_BITS]
    found = eye.measure(time, far, written, far_edge[0], UI)

    # The DRAM latches bit k on the k-th DQS crossing of the burst, against the eye's threshold.
    strobe = waves["v(far_t)"] - waves["v(far_c)"]
    latches = np.sort(np.concatenate([crossings(time, strobe, 0.0, rising=True),
                                      crossings(time, strobe, 0.0, rising=False)]))
    latches = latches[latches > begin]
    if latches.size < 2:
        raise SimulationError(f"the write strobe crosses {latches.size} times at the DRAM pad")
    latches = latches[latches < latches[0] + (WRITE_BITS - 0.5) * UI][:WRITE_BITS]
    decided = eye.decide(time, far, latches, found.threshold)
    errors = sum(bit != sent_bit for bit, sent_bit in zip(decided, written))
    receiver = eye.mask(time, far, written[:latches.size], latches, UI, MASK_WINDOW_UI, MASK_HEIGHT_V)

    # energy over the written bits, DQS shared by eight DQ
    start = near_edge[0] - 0.5 * UI
    span = (time >= start) & (time <= start + WRITE_BITS * UI)
    integral = lambda name: np.trapezoid(waves[name][span], time[span])
    dq = vdd * integral("@r.xlane.rgrid_dq_vdd[i]") + vddq * integral("@r.xlane.rgrid_dq_vddq[i]")
    dqs = vdd * integral("@r.xlane.rgrid_dqs_vdd[i]") + vddq * integral("@r.xlane.rgrid_dqs_vddq[i]")
    energy = (dq + dqs / 8) / WRITE_BITS
    return dict(errors=errors, compared=len(decided), eye=found, mask=receiver, energy=energy, start=far_edge[0])


def write_strobe_offsets(time, waves, first_centre):
    """Signed offsets (s) of the write DQS crossings at the DRAM pad from the DQ eye centres there."""
    strobe = waves["v(far_t)"] - waves["v(far_c)"]
    moments = np.sort(np.concatenate([crossings(time, strobe, 0.0, rising=True),
                                      crossings(time, strobe, 0.0, rising=False)]))
    burst = (moments > first_centre - UI / 2) & (moments < first_centre + (WRITE_BITS - 0.5) * UI)
    if np.count_nonzero(burst) < WRITE_BITS - 1:
        raise SimulationError(f"the write strobe crosses {np.count_nonzero(burst)} times at the DRAM pad over "
                              f"{WRITE_BITS} written bits")
    return lane_timing.offsets_from_centres(moments[burst], first_centre, UI)


def fifo_words(codes):
    """Words of a read burst after the skipped write: the preamble toggles and the burst bits."""
    return math.ceil((codes["read_toggles"] + codes["burst_bits"]) / 8)


def fifo_writes(time, waves, release, vdd, expected):
    """The read FIFO's write edges, the falling crossings of ck4_rise after the divider release with the
    first of a burst skipped, and the word that the demultiplexer outputs hold at each in RX_WORD_ORDER.

    A run that ends less than FIFO_WATCH after its last write fails unless it already shows more than the
    expected words, because a write beyond them could have been missed.
    """
    edges = crossings(time, waves["v(ck4_rise)"], vdd / 2, rising=False)
    edges = edges[edges > release]
    if edges.size == 0:
        raise SimulationError("ck4_rise never falls after the divider release, so the FIFO takes no word")
    if time[-1] - edges[-1] < FIFO_WATCH and edges.size - 1 <= expected:
        raise SimulationError(f"the run ends {(time[-1] - edges[-1]) * 1e12:.0f} ps after the last FIFO write, "
                              f"too soon for an extra write to show")
    edges = edges[1:]
    words = [[int(np.interp(edge, time, waves[f"v({name})"]) > vdd / 2) for name in RX_WORD_ORDER]
             for edge in edges]
    return edges, words


def sampling_instants(time, waves, release, vdd, count):
    """Instants at which the first `count` received bits were sampled, counted from the first clk_rise
    edge after the divider release: clk_rise for even bits, clk_fall for odd ones."""
    rise = crossings(time, waves["v(xlane.clk_rise)"], vdd / 2, rising=True)
    rise = rise[rise > release]
    if rise.size == 0:
        raise SimulationError("clk_rise never rises after the divider release")
    fall = crossings(time, waves["v(xlane.clk_fall)"], vdd / 2, rising=True)
    fall = fall[fall > rise[0]]
    if rise.size < (count + 1) // 2 or fall.size < count // 2:
        raise SimulationError(f"clk_rise rises {rise.size} and clk_fall {fall.size} times after the release, "
                              f"fewer than {count} received bits need")
    return np.array([(rise if index % 2 == 0 else fall)[index // 2] for index in range(count)])


def read_figures(time, waves, sent, release, vdd, codes):
    """Errors over the whole read burst at the trained alignment, the bits compared, the FIFO's words and
    write edges, the sampling instants of the compared bits and the errors at every alignment."""
    burst, toggles = codes["burst_bits"], codes["read_toggles"]
    edges, words = fifo_writes(time, waves, release, vdd, fifo_words(codes))
    received = [bit for word in words for bit in word]
    stream = sent[WRITE_BITS:WRITE_BITS + burst]

    def compare(trial):
        origin = read_origin(trial, toggles)
        pairs = [(received[origin + index], stream[index]) for index in range(burst)
                 if 0 <= origin + index < len(received)]
        return sum(got != wanted for got, wanted in pairs), len(pairs)

    origin = read_origin(codes["alignment"], toggles)
    if origin < 0 or origin + burst > len(received):
        raise SimulationError(f"the FIFO takes {len(words)} words after the skipped write, and the burst at "
                              f"alignment {codes['alignment']} UI needs received bits {origin} to {origin + burst - 1}")
    errors, compared = compare(codes["alignment"])
    scan = {trial: compare(trial) for trial in range(codes["largest_alignment"] + 1)}
    instants = sampling_instants(time, waves, release, vdd, origin + burst)[origin:]
    return dict(errors=errors, compared=compared, scan=scan, instants=instants, words=len(words), edges=edges)


def read_sides(time, waves, instants):
    """Setup and hold (s) of the read sampling instants against the preamp outputs' crossings."""
    if instants.size == 0:
        raise SimulationError("no sampling instant of a compared read bit")
    difference = waves["v(xlane.xrx_dq.amp_p)"] - waves["v(xlane.xrx_dq.amp_n)"]
    moments = np.sort(np.concatenate([crossings(time, difference, 0.0, rising=True),
                                      crossings(time, difference, 0.0, rising=False)]))
    moments = moments[(moments > instants[0] - UI) & (moments < instants[-1] + UI)]
    return lane_timing.sampling_sides(moments, instants, UI)


def plot(time, far, start, found):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    for index in range(WRITE_BITS):
        centre = start + (index + found.phase_ui) * UI
        span = (time > centre - UI) & (time < centre + UI)
        axes.plot((time[span] - centre) / UI, far[span], color="tab:blue", linewidth=0.6, alpha=0.6)
    axes.axhline(found.threshold, color="gray", linewidth=0.8)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("far-end pad (V)")
    axes.set_title(f"Write eye, {spice.corner()['name']}: {found.height_mv:.0f} mV, {found.width_ui:.2f} UI")
    axes.set_xlim(-1, 1)
    figure.tight_layout()
    target = spice.ROOT / "doc" / "img" / "write_eye.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=120)


def main():
    where = spice.corner()
    vdd, vddq = where["vdd"], where["vddq"]

    codes = find_codes(where)
    for name in ("strobe_pulse_min_v", "strobe_lost_pulses", "strobe_shrunk_pulses"):
        report(name, codes[name])
    for name in ("pu_code", "pd_code"):
        report(f"zq_{name}", codes[name])
    for name in ("vref_code", "delay_code", "coarse"):
        report(name, codes[name])
    report("logic_alignment_ui", codes["alignment"])
    alignments = range(codes["largest_alignment"] + 1)
    if codes["alignment"] not in alignments:
        raise SimulationError(f"the logic trained alignment {codes['alignment']}, outside {list(alignments)}")
    report("gate_round_trip_ps", codes["round_trip_s"] * 1e12)
    opening, closing = gate_margins(schedule(codes), codes["flight_s"])
    report("gate_open_margin_ps", opening * 1e12)
    report("gate_close_margin_ps", closing * 1e12)

    # the model first, so that a model failure ends the bench before the long run
    model = model_eye(where, codes)

    waves, time, plan = lane(codes, where)
    sent = plan["sent"]
    write = write_figures(time, waves, sent, vdd, vddq)
    read = read_figures(time, waves, sent, plan["release"], vdd, codes)
    for trial, (errors, compared) in read["scan"].items():
        print(f"read scan, not judged: alignment {trial} UI, {errors} errors in {compared} bits")
    setup, hold = read_sides(time, waves, read["instants"])

    # FIFO
    words = fifo_words(codes)
    outputs = [waves[f"v({name})"] for name in RX_WORD_ORDER]
    fifo_setup, fifo_hold, open_sides = lane_timing.fifo_sides(time, outputs, read["edges"], vdd / 2)
    rise = crossings(time, waves["v(xlane.clk_rise)"], vdd / 2, rising=True)
    rise = rise[rise > plan["release"]]
    print(f"read FIFO: {read['words']} writes after the skipped one, where {words} words hold the "
          f"{codes['read_toggles']} preamble toggles and the {codes['burst_bits']} bits of the burst; written after "
          f"clk_rise edges " + ", ".join(str(np.count_nonzero(rise < edge)) for edge in read["edges"])
          + (f"; {open_sides} of the setup and hold sides meet no output crossing and run to the start or end "
             f"of the run" if open_sides else ""), flush=True)
    found, receiver = write["eye"], write["mask"]

    report("bit_errors", write["errors"] + read["errors"])
    report("write_bit_errors", write["errors"])
    report("read_bit_errors", read["errors"])
    report("bits_written", write["compared"])
    report("bits_read", read["compared"])
    report("read_strobe_ui", plan["read_count"])
    for name in ("flush_on", "flush_off"):
        report(f"{name}_ui", codes[f"{name}_s"] / UI, digits=4)
    report("fifo_words", read["words"])
    report("fifo_setup_ps", fifo_setup * 1e12)
    report("fifo_hold_ps", fifo_hold * 1e12)
    report("read_setup_ps", setup * 1e12)
    report("read_hold_ps", hold * 1e12)
    report("read_centre_offset_ui", abs(setup - hold) / 2 / UI)
    report("write_eye_height_mv", found.height_mv)
    report("write_eye_width_ui", found.width_ui)
    report("write_mask_opening_mv", receiver.opening_mv)
    report("write_mask_width_ui", receiver.width_ui)
    report("write_energy_pj", write["energy"] * 1e12)
    offsets = write_strobe_offsets(time, waves, write["start"] + found.phase_ui * UI)
    report("write_dqs_crossings", offsets.size)
    report("write_dqs_offset_ui", np.abs(offsets).max() / UI)
    report("write_dqs_mean_offset_ps", offsets.mean() * 1e12)
    report("model_write_eye_height_mv", model.height_mv)
    report("model_write_eye_width_ui", model.width_ui)
    report("eye_height_error_pct", write_model.eye_error_pct(model.height_mv, found.height_mv))
    report("eye_width_error_pct", write_model.eye_error_pct(model.width_ui, found.width_ui))
    if os.environ.get("KAWDDR_PLOTS") == "1":
        plot(time, waves["v(far)"], write["start"], found)

    # user and system time of this process and of the ngspice runs it waited for
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_ngspice_s", children.ru_utime + children.ru_stime)
    report("cpu_lane_transient_s", plan["cpu"])
    report("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, parameters.ParameterError, write_model.ModelError,
            supply_fit.FitError) as problem:
        print(f"lane bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
