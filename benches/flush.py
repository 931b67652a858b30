import math
import re
import resource
import sys

import numpy as np

from benches.lane import RX_WORD_ORDER, clock, smooth_bits
from kawddr import prbs, training
from kawddr.delay_code import LARGEST, levels
from kawddr.spice import ROOT, SimulationError, corner, deck, read_columns, report, run
from kawddr.waveform import WaveformError, crossings

UI = 625e-12
EDGE = 40e-12
CLOCK_START = 0.3e-9        # first rising edge of ck800
CLOCK_TO_OUTPUT = 100e-12   # ck800 edge to rcv_en, div_rst and flush_en, as a logic flop gives them
LOGIC_OHM = 1e3
LARGEST_STEP = 40e-12      # edges are counted and bits decided here, no delay is taken to the picosecond

# DRAM READ BURST, in UI at the DRAM
IDLE_UI = 1                 # bus terminated, both pads high
PREAMBLE_UI = 3             # static part, where the gate opens
DATA_UI = 16                # two words, so the burst leaves the same part of a word as the 80 bits of a read do
PROBE_UI = 4                # toggles of the probe burst, which only measures the strobe delays
FLIGHT_GUESS = 0.75e-9      # places the probe run's gate; the flush run takes the flight it measured
LONGEST_DELAY = 4.5e-9      # strobe delay the probe run allows for, against 3.72 ns at ss, coarse high and code 127

RX_WORD_EDGE = 8            # word n is written at clk_rise edge 4n + 8 after the release

# coarse setting and fine code of each strobe path on the pads
SETTINGS = ((0, 0), (1, LARGEST))
SAMPLERS = 8                # the byte's samplers on each strobe clock and demultiplexers on each divider output
SHRUNK = 0.9                # a pulse below this fraction of VDD is reported


def gate_timing(text=None):
    """LEAD, FLUSH and DRAIN of the read gate, in UI, as the logic has them."""
    text = (ROOT / "rtl" / "read_gate.sv").read_text() if text is None else text
    found = {}
    for name in ("LEAD", "FLUSH", "DRAIN"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if match is None:
            raise SimulationError(f"rtl/read_gate.sv has no localparam {name}")
        found[name] = int(match.group(1))
    return found


def pattern(edges, idle):
    """DQ bits by strobe edge: `edges` bits of PRBS7 and then `idle` ones of the terminated bus. The phase is
    the first whose last word, which the flush edges complete, differs from the word before it in seven bits
    or more and holds both levels, so a word left in the demultiplexers shows."""
    sequence = prbs.prbs7(prbs.PERIOD + edges)
    last = 8 * ((edges - 1) // 8)
    for offset in range(prbs.PERIOD):
        bits = list(sequence[offset:offset + edges]) + [1] * idle
        differing = sum(bits[last + k] != bits[last + k - 8] for k in range(8))
        if differing >= 7 and 0 < sum(bits[last:last + 8]) < 8:
            return bits
    raise SimulationError("no phase of PRBS7 marks the last word")


def strobe_bits(edges):
    """DQS_t and DQS_c levels at the DRAM, one a UI from the drive start, up to the end of the postamble."""
    toggles = [1 - index % 2 for index in range(edges)]
    true = [1] * IDLE_UI + [0] * PREAMBLE_UI + toggles + [0] * training.POSTAMBLE_UI
    complement = [1] * IDLE_UI + [1] * PREAMBLE_UI + [1 - bit for bit in toggles] + [1] * training.POSTAMBLE_UI
    return true, complement


def pins(coarse, code):
    bits = levels(code)
    rows = [bits[f"row{row}"] for row in range(7, -1, -1)]
    cols = [bits[f"col{col}"] for col in range(15, -1, -1)]
    return " ".join("high" if bit else "low" for bit in [coarse] + rows + cols)


def steps(points):
    """PWL of a logic level with linear edges at the given (time, level) changes."""
    text = [f"0 {points[0][1]}"]
    for (time, level), (_, before) in zip(points[1:], points[:-1]):
        text.append(f"{time - EDGE / 2:.6g} {before} {time + EDGE / 2:.6g} {level}")
    return "PWL(" + " ".join(text) + ")"


def control(name, points):
    return [f"V{name} {name}_src 0 {steps(points)}", f"R{name} {name}_src {name} {LOGIC_OHM}"]


def reference_level():
    """rx_dqs with the receiver's former output inverter in place of dqs_flush, for the added insertion."""
    return [
        ".subckt rx_dqs_inverter dqs_t dqs_c en coarse row7 row6 row5 row4 row3 row2 row1 row0",
        "+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0",
        "+ rst clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall vdd vss",
        "Xreceiver dqs_t dqs_c en strobe_b vdd vss rx_dqs_receiver",
        "XMp strobe strobe_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1",
        "XMn strobe strobe_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
        "Cwire_out strobe vss 3f",
        "Xline strobe coarse row7 row6 row5 row4 row3 row2 row1 row0",
        "+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0",
        "+ clk_rise clk_fall vdd vss dqs_delay_line",
        "Xdivider clk_rise clk_fall rst ck2_rise ck4_rise ck2_fall ck4_fall vdd vss rx_strobe_divider",
        "Cwire_rise clk_rise vss 60f", "Cwire_fall clk_fall vss 60f",
        "Cwire_ck2_rise ck2_rise vss 60f", "Cwire_ck4_rise ck4_rise vss 60f",
        "Cwire_ck2_fall ck2_fall vss 60f", "Cwire_ck4_fall ck4_fall vss 60f",
        ".ends rx_dqs_inverter",
    ]


def byte_load(index, data):
    """The byte's samplers on both strobe clocks and its demultiplexers on the divider outputs."""
    return [f"Xsr{index} {data} vref rise{index} sr{index} srb{index} vd 0 rx_sampler m={SAMPLERS}",
            f"Xsf{index} {data} vref fall{index} sf{index} sfb{index} vd 0 rx_sampler m={SAMPLERS}",
            f"Xdr{index} sr{index} c2f{index} c4f{index} qr3_{index} qr2_{index} qr1_{index} qr0_{index} "
            f"vd 0 rx_demux m={SAMPLERS}",
            f"Xdf{index} sf{index} c2r{index} c4r{index} qf3_{index} qf2_{index} qf1_{index} qf0_{index} "
            f"vd 0 rx_demux m={SAMPLERS}",
            f"Cwire_sr{index} sr{index} 0 32f", f"Cwire_sf{index} sf{index} 0 32f",
            f"Cwire_rise{index} rise{index} 0 4f", f"Cwire_fall{index} fall{index} 0 4f"]


def burst_deck(name, edges, drive_start, gate, flush, data, stop, reference=False):
    """One read burst from the DRAM through the DQS channel into every setting's strobe path.

    gate holds the release, open, close and hold times; flush the times flush_en rises and falls, or
    None; data the first sampling instant and bits of each setting's DQ, or None for a quiet DQ.
    """
    true, complement = strobe_bits(edges)
    release = drive_start + len(true) * UI
    lines = ["Vq vq 0 {vddq}", "Vd vd 0 {vdd}"]
    lines += smooth_bits("drive_t", "drive_t", true, drive_start, "vddq")
    lines += smooth_bits("drive_c", "drive_c", complement, drive_start, "vddq")
    lines += [f"Xdram far_t far_c drive_t drive_c vq dram_dqs read_at=0.05n release_at={release:.6g}",
              "Xch_t pad_t far_t dq_channel", "Xch_c pad_c far_c dq_channel",
              "Rodt_t pad_t vq 60", "Rodt_c pad_c vq 60"]
    lines += clock("ck800", "ck800", 2 * UI, CLOCK_START, False)
    lines += ["Vlow low_src 0 0", f"Rlow low_src low {LOGIC_OHM / 10:g}",
              "Vhigh high_src 0 {vdd}", f"Rhigh high_src high {LOGIC_OHM / 10:g}"]

    # read gate, divider reset and flush, each a ck800 edge plus the logic's clock to output
    lines += control("rcv_en", [(0, 0), (gate["open"], "{vdd}"), (gate["close"], 0)])
    lines += control("div_rst", [(0, "{vdd}"), (gate["release"], 0), (gate["hold"], "{vdd}")])
    lines += control("flush_en", [(0, 0)] + ([(flush[0], "{vdd}"), (flush[1], 0)] if flush else []))

    lines += ["Vref vref_src 0 {0.7*vddq}", "Rref vref_src vref 8k", "Cvref vref 0 13.5p"]
    saves = ["v(pad_t)", "v(pad_c)", "v(ck800)", "v(flush_en)"]
    for index, setting in enumerate(SETTINGS):
        lines.append(f"Xs{index} pad_t pad_c rcv_en flush_en ck800 {pins(*setting)} div_rst rise{index} fall{index} "
                     f"c2r{index} c4r{index} c2f{index} c4f{index} vd 0 rx_dqs")
        if data is None:
            lines += [f"Vdata{index} data{index}_src 0 {{0.4*vddq}}"]
        else:
            first, bits = data[index]
            lines += smooth_bits(f"bit{index}", f"bit{index}", [bits[0]] + list(bits), first - 1.5 * UI, "1")
            lines.append(f"Bdata{index} data{index}_src 0 V={{vddq}}*(0.4+0.6*v(bit{index}))")
        lines.append(f"Rdata{index} data{index}_src data{index} 27")
        lines += byte_load(index, f"data{index}")
        saves += [f"v(rise{index})", f"v(fall{index})", f"v(c4r{index})"]
        saves += [f"v({output}_{index})" for output in RX_WORD_ORDER]
    if reference:
        lines += reference_level()
        lines.append(f"Xr pad_t pad_c rcv_en {pins(*SETTINGS[0])} div_rst riser fallr c2rr c4rr c2fr c4fr vd 0 "
                     "rx_dqs_inverter")
        lines += byte_load("r", "data0")
        saves += ["v(riser)", "v(fallr)"]
    output = f"{name}.txt"
    lines += [".options method=trap klu", ".control", "set numdgt=15", f"save {' '.join(saves)}",
              f"tran 10p {stop:.6g} 0 {LARGEST_STEP:.3g}", f"wrdata {output} {' '.join(saves)}", ".endc"]
    run(deck(f"Read burst with flush: {name}", *lines, includes=("channel.sp", "dram.sp", "rx_dqs.sp")), name)
    time, columns = read_columns(corner()["dir"] / output, len(saves))
    waves = dict(zip(saves, columns))
    waves["pad"] = waves["v(pad_t)"] - waves["v(pad_c)"]
    return time, waves


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def pad_edges(time, waves, after, before):
    """Rising and falling DQS crossings at the pad between two instants."""
    strobe = waves["pad"]
    found = []
    for rising in (True, False):
        moments = crossings(time, strobe, 0.0, rising=rising)
        found.append(moments[(moments > after) & (moments < before)])
    return found


def pulses(time, wave, after, vdd):
    """Rising crossings of half VDD after an instant, with the height of the pulse that each starts."""
    rises = crossings(time, wave, vdd / 2, rising=True)
    rises = rises[rises > after]
    heights = []
    for moment in rises:
        inside = (time >= moment) & (time <= moment + UI)
        heights.append(float(wave[inside].max()) if inside.any() else float(np.interp(moment, time, wave)))
    return rises, np.array(heights)


def runts(time, wave, after, vdd):
    """Pulses after an instant that rise past a tenth of VDD but never reach half of it."""
    tenth = crossings(time, wave, 0.1 * vdd, rising=True)
    tenth = tenth[tenth > after]
    lost = 0
    for moment in tenth:
        inside = (time >= moment) & (time <= moment + UI)
        if not inside.any() or wave[inside].max() < vdd / 2:
            lost += 1
    return lost


def strobe_delays(time, waves, index, rise_edges, fall_edges, vdd, label):
    """Pad crossing to clk_rise and clk_fall, from the last DRAM edges of each polarity."""
    delays = []
    for edges, name in ((rise_edges, "rise"), (fall_edges, "fall")):
        outputs = crossings(time, waves[f"v({name}{index})"], vdd / 2, rising=True)
        outputs = outputs[outputs > edges[0]]
        if outputs.size < edges.size:
            raise SimulationError(f"{label}: clk_{name} rises {outputs.size} times for {edges.size} DQS edges")
        pairs = outputs[:edges.size] - edges
        if np.any(pairs <= 0) or np.ptp(pairs[1:]) > 0.1 * UI:
            raise SimulationError(f"{label}: clk_{name} does not follow the strobe, delays "
                                  f"{np.round(pairs * 1e12)} ps")
        delays.append(float(pairs[-1]))
    return delays


def expected_pulses(time, waves, vdd):
    """ck800 rising edges at which the latched flush_en is high: the pulses that the join must give."""
    rises = crossings(time, waves["v(ck800)"], vdd / 2, rising=True)
    rises = rises[rises - UI / 2 > time[0]]
    held = np.interp(rises - UI / 2, time, waves["v(flush_en)"])
    return int(np.count_nonzero(held > vdd / 2))


def main():
    where = corner()
    vdd = where["vdd"]
    timing = gate_timing()
    flush_ui, drain_ui, lead_ui = timing["FLUSH"], timing["DRAIN"], timing["LEAD"]
    toggles = training.read_toggles()
    edges_sent = toggles + DATA_UI
    print(f"read gate: LEAD {lead_ui} UI, FLUSH {flush_ui} UI, DRAIN {drain_ui} UI; burst of {toggles} preamble "
          f"toggles and {DATA_UI} bits, postamble {training.POSTAMBLE_UI} UI, then the DRAM lets go of DQS",
          flush=True)

    # PROBE RUN
    # A short burst, no flush and a quiet DQ: the flight, each setting's strobe delay and the former
    # inverter's delay.
    drive = CLOCK_START
    first_dram = drive + (IDLE_UI + PREAMBLE_UI) * UI
    guess = first_dram + FLIGHT_GUESS
    close = guess + (PROBE_UI - 1 + 1.5) * UI
    gate = {"release": guess - (2 + lead_ui) * UI, "open": guess - 2 * UI, "close": close, "hold": close + UI}
    stop = guess + (PROBE_UI - 1) * UI + LONGEST_DELAY + UI
    time, waves = burst_deck("probe", PROBE_UI, drive, gate, None, None, stop, reference=True)
    rise_edges, fall_edges = pad_edges(time, waves, guess - UI, close)
    if rise_edges.size + fall_edges.size != PROBE_UI:
        raise SimulationError(f"the probe burst shows {rise_edges.size} rising and {fall_edges.size} falling DQS "
                              f"crossings at the pad, not {PROBE_UI}")
    flight = rise_edges[0] - first_dram
    delays = [strobe_delays(time, waves, index, rise_edges, fall_edges, vdd, f"probe, setting {index}")
              for index in range(len(SETTINGS))]
    reference = strobe_delays(time, waves, "r", rise_edges, fall_edges, vdd, "probe, former inverter")
    added = [new - old for new, old in zip(delays[0], reference)]
    print(f"flight {flight * 1e12:.1f} ps; strobe delay at coarse low code 0 {delays[0][0] * 1e12:.1f} ps rise, "
          f"{delays[0][1] * 1e12:.1f} ps fall, with the former inverter {reference[0] * 1e12:.1f} and "
          f"{reference[1] * 1e12:.1f} ps; at coarse high code {LARGEST} {delays[1][0] * 1e12:.1f} and "
          f"{delays[1][1] * 1e12:.1f} ps", flush=True)
    report("added_insertion_rise_ps", 1e12 * added[0])
    report("added_insertion_fall_ps", 1e12 * added[1])

    # FLUSH RUN
    # The DRAM is moved so that its pad edges fall midway between ck800 edges, and the gate closes on the
    # rising ck800 edge in the postamble, where flush_en changes while ck800 is high.
    offset = -(edges_sent + 0.5) * UI
    first_pad = CLOCK_START + offset + 2 * UI * math.ceil((first_dram + flight - CLOCK_START - offset) / (2 * UI))
    shift = first_pad - (first_dram + flight)
    drive += shift
    last_pad = first_pad + (edges_sent - 1) * UI
    ck800_edge = lambda moment: moment + CLOCK_TO_OUTPUT
    close = last_pad + 1.5 * UI
    gate = {"release": ck800_edge(first_pad - (1.5 + lead_ui) * UI), "open": ck800_edge(first_pad - 1.5 * UI),
            "close": ck800_edge(close), "hold": ck800_edge(close + (flush_ui + drain_ui) * UI)}
    flush = (ck800_edge(close), ck800_edge(close + flush_ui * UI))
    if round((close - CLOCK_START) / UI) % 2:
        raise SimulationError("the gate does not close on a rising ck800 edge")
    sent = pattern(edges_sent, flush_ui + 4)
    data = []
    for index in range(len(SETTINGS)):
        data.append((first_pad + delays[index][0], sent))

    # the run ends once the last flush pulse has left the slowest setting; the reset comes later
    stop = gate["close"] + (flush_ui + 1) * UI + max(max(pair) for pair in delays) + 2 * UI
    time, waves = burst_deck("flush", edges_sent, drive, gate, flush, data, stop)
    rise_edges, fall_edges = pad_edges(time, waves, first_pad - UI, gate["close"])
    if rise_edges.size + fall_edges.size != edges_sent:
        raise SimulationError(f"the flush burst shows {rise_edges.size} rising and {fall_edges.size} falling DQS "
                              f"crossings at the pad, not {edges_sent}")
    wanted = expected_pulses(time, waves, vdd)
    print(f"flush_en gives {wanted} ck800 pulses into the strobe", flush=True)

    errors, compared, missing, fewest, lowest, lost = 0, 0, 0, None, vdd, 0
    for index, (coarse, code) in enumerate(SETTINGS):
        label = f"coarse {'high' if coarse else 'low'} code {code}"
        release = gate["release"]
        rise_all = crossings(time, waves[f"v(rise{index})"], vdd / 2, rising=True)
        rise_all = rise_all[rise_all > release]
        fall_all = crossings(time, waves[f"v(fall{index})"], vdd / 2, rising=True)
        fall_all = fall_all[fall_all > release]
        after = last_pad + delays[index][1] + UI / 2
        counts = []
        for name in ("rise", "fall"):
            moments, heights = pulses(time, waves[f"v({name}{index})"], after, vdd)
            runt = runts(time, waves[f"v({name}{index})"], after, vdd)
            lost += runt
            counts.append(moments.size)
            lowest = min(lowest, heights.min()) if heights.size else lowest
            print(f"{label}: {moments.size} clk_{name} edges after the postamble, pulse heights "
                  + " ".join(f"{height:.3f}" for height in heights) + f" V of {vdd:.3f} V"
                  + (f", {runt} runt pulses" if runt else ""), flush=True)
            shrunk = np.count_nonzero(heights < SHRUNK * vdd)
            if shrunk:
                print(f"{label}: {shrunk} clk_{name} flush pulses below {SHRUNK:.0%} of VDD", file=sys.stderr)
        fewest = min(counts) if fewest is None else min(fewest, *counts)
        if min(counts) < wanted:
            print(f"{label}: {min(counts)} flush pulses reach the strobe clocks of the {wanted} that flush_en gives",
                  file=sys.stderr)

        # LAST WORD
        # The last word of a read holds the burst's last strobe edges and the first flush edges, and the
        # burst here leaves the same part of a word, so its last word is made the same way.
        word = (edges_sent - 1) // 8
        read = 4 * word + RX_WORD_EDGE - 1
        needed = 2 * read - (edges_sent - 1)
        if read >= rise_all.size or rise_all[read] > gate["hold"]:
            print(f"{label}: the last word needs clk_rise edge {read + 1} after the release, {needed} strobe "
                  f"edges after the DRAM's last, and the strobe gives {rise_all.size} clk_rise edges before the "
                  "divider reset", file=sys.stderr)
            missing += 1
            continue
        outputs = lambda moment: [int(np.interp(moment, time, waves[f"v({name}_{index})"]) > vdd / 2)
                                  for name in RX_WORD_ORDER]
        bits = outputs(rise_all[read])
        wanted_bits = list(sent[8 * word:8 * word + 8])
        wrong = sum(got != want for got, want in zip(bits, wanted_bits))
        errors += wrong
        compared += len(wanted_bits)

        # the first clk_rise edge from which the outputs hold the word, and the rd_clk rises
        earliest = read
        while earliest > 4 * word and outputs(rise_all[earliest - 1]) == bits:
            earliest -= 1
        writes = crossings(time, waves[f"v(c4r{index})"], vdd / 2, rising=True)
        writes = [int(np.count_nonzero(rise_all < moment)) for moment in writes[writes > release]]
        write_note = ("rd_clk (ck4_rise) rises after clk_rise edges " + ", ".join(map(str, writes))
                      if writes else "rd_clk (ck4_rise) never rises")
        print(f"{label}: last word on strobe edges {8 * word + 1} to {8 * word + 8}, the last "
              f"{8 * word + 8 - edges_sent} of them flush edges, "
              f"{''.join(map(str, bits))} against {''.join(map(str, wanted_bits))} sent, {wrong} errors; read "
              f"at clk_rise edge {read + 1}, strobe edge {2 * read + 1}, {needed} edges after the DRAM's last; the "
              f"outputs hold it from clk_rise edge {earliest + 1}; {write_note}", flush=True)

    report("flush_pulses", fewest)
    report("flush_pulse_min_v", lowest)
    report("flush_runt_pulses", lost)
    report("last_word_bits", compared)
    report("last_word_errors", errors)
    report("last_word_unread", missing)
    report("cpu_s", cpu_seconds())
    if errors or missing or lost or fewest < wanted or lowest < vdd / 2 or compared == 0:
        raise SimulationError(f"the flush does not move the last word out: {errors} errors in {compared} bits, "
                              f"{missing} last words unread, {fewest} of {wanted} pulses, {lost} runt pulses")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError) as failure:
        print(f"flush bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
