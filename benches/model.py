import re
import resource
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from kawddr import parameters, prbs, read_budget, read_timing, spice, supply_fit, training, write_model
from kawddr.spice import SimulationError, corner, deck, read_columns, report, require, run, side_by_side, deck_folder
from kawddr.waveform import WaveformError, crossings

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pdn as pdn_bench  # noqa: E402
import psij as strobe_bench  # noqa: E402
import zq  # noqa: E402

UI = 625e-12
EDGE = 40e-12
CLOCK_OHM = 50.0
CLOCK_START = 1e-9
IDLE_SLOTS = 4              # the pad idles high before the pattern
PATTERN = "010100110001110010110100"  # rising and falling edges in even and odd slots, runs of one to three
LOAD_OHM = 50.0
LOAD_FARAD = 200e-15
TERM_OHM = 60.0             # DRAM termination on write
PULSE_EDGE = 10e-12         # short source edge; the model adds the driver's own edge
PULSE_START = 100e-12
PULSE_STEP = 1e-12
PULSE_STOP = 8e-9
DRAM_EDGE = 50e-12          # 0-100 % edge of the DRAM driver on read

# READ BUDGET ASSUMPTIONS
BER = 1e-12
DQS_JITTER = 10e-12         # rms random jitter on DQS from the DRAM
OFFSET_SIGMAS = 3           # offset taken at 3 sigma for the worst of the byte's samplers

# Fixed bounds of the logic's read window in kawddr/training.py. The read budget below takes its receiver
# terms from the receiver runs at the corner instead.
SAMPLER_INPUT = 10e-3
OFFSET_SIGMA = 4.1e-3

# RECEIVER
VREF_CODE = 29              # tap 101 of 144, 70.1 % of VDDQ
RECEIVER_EDGE = 40e-12
RECEIVER_START = 1e-9       # first clk_rise edge
OVERDRIVES = (10e-3, 5e-3)  # resolve runs, the specification's 10 mV and half of it
RESOLVE_WINDOW = 500e-12    # the specification's sampler resolve time
RAMP_SPAN = 8e-3            # offset ramp from -8 to +8 mV about vref
RAMP_SLOPE = 0.4e-3         # per UI, so 0.8 mV between two decisions of one sampler
RECEIVERS = 8               # one a DQ, each with its own mismatch
OFFSET_START = RECEIVER_START - UI / 2
RAMP_UI = 2 * RAMP_SPAN / RAMP_SLOPE

WORKERS = 3                 # ngspice runs side by side, one thread each


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


# DRIVER

def clock(invert):
    low, high = ("{vdd}", 0) if invert else (0, "{vdd}")
    return (f"pulse({low} {high} {CLOCK_START - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} "
            f"{UI - EDGE:.6g} {2 * UI:.6g})")


def steps(levels, changes):
    text, last = [f"0 {{vdd*{levels[0]}}}"], levels[0]
    for time, value in zip(changes, levels[1:]):
        text += [f"{time:.6g} {{vdd*{last}}}", f"{time + EDGE:.6g} {{vdd*{value}}}"]
        last = value
    return "pwl(" + " ".join(text) + ")"


def driver_codes(codes=None):
    """ZQ codes and the single-slice resistance of six slices at them.

    The lane passes its own ZQ codes, so that the model runs at the codes of the transistors that it
    is compared with.
    """
    if codes is None:
        pu_code, pd_code, _, _ = training.corner_zq(corner())
    else:
        pu_code, pd_code = codes["pu_code"], codes["pd_code"]
    pu_ohm, pd_ohm, _ = zq.driver_figures(pu_code, pd_code)
    return {"pu_code": pu_code, "pd_code": pd_code, "pu_ohm": pu_ohm, "pd_ohm": pd_ohm}


def driver_pattern():
    return [1] * IDLE_SLOTS + [int(bit) for bit in PATTERN]


def driver_deck(codes):
    """Deck of the last serialiser stage and six slices at the codes, as (text, name).

    The final ser_latch_mux takes its two inputs from bench sources that change half a UI after each
    ck800 rising edge, so either input has at least half a UI of set-up to the edge that takes it.
    """
    pu_code, pd_code = codes["pu_code"], codes["pd_code"]
    pattern = driver_pattern()
    slots_total = len(pattern)
    even, odd = pattern[0::2], pattern[1::2]
    changes = [CLOCK_START + pair * 2 * UI + UI / 2 for pair in range(len(even) - 1)]
    lines = zq.supplies() + zq.fixed_codes(pu_code, pd_code) + [
        "vvdd vdd 0 {vdd}", "vterm term 0 {vddq}", zq.level("on", 1), zq.level("off", 0),
        f"vck ck_source 0 {clock(False)}", f"rck ck_source ck {CLOCK_OHM:g}",
        f"vckb ckb_source 0 {clock(True)}", f"rckb ckb_source ckb {CLOCK_OHM:g}",
        f"vd0 d0_source 0 {steps(even, changes)}", f"rd0 d0_source d0 {CLOCK_OHM:g}",
        f"vd1 d1_source 0 {steps(odd, changes)}", f"rd1 d1_source d1 {CLOCK_OHM:g}",
        "xs800 d0 d1 ckb ck ser vdd 0 ser_latch_mux",
        "cwire_ser ser 0 10f  $ estimated wire load to six pre-drivers",
        *zq.driver("dq", "ser", "off", "on", "on", "pad", copies=zq.SLICES),
        f"rload pad term {LOAD_OHM:g}", f"cload pad 0 {LOAD_FARAD:g}",
    ]
    stop = CLOCK_START + (slots_total + 6) * UI
    lines += [".control", "set numdgt=15", "save v(pad)", f"tran 5p {stop:.6g}",
              "wrdata model_driver.txt v(pad)", ".endc"]
    return deck("last serialiser stage and six slices into 50 ohm and 200 fF", *lines), "model_driver"


def driver_block(folder, vddq, codes):
    """Resistance, edges and launch delays of the last serialiser stage and six slices from the finished
    driver deck.

    Slot n of the output is due at CLOCK_START + n UI; a launch delay is a pad crossing less that
    time, for even and odd slots and each direction.
    """
    pattern = driver_pattern()
    slots_total = len(pattern)
    time, (pad,) = read_columns(deck_folder("model_driver") / "model_driver.txt", 1)

    # LEVELS AND EDGES
    settled = time > CLOCK_START + 2 * UI
    high, low = pad[settled].max(), pad[settled].min()
    if not high - low > 0.2 * vddq:
        raise SimulationError(f"the pad swings {high - low:.3f} V only")
    middle = 0.5 * (high + low)
    begin = CLOCK_START + IDLE_SLOTS * UI
    instants = {rising: found[found > begin] for rising, found in
                ((True, crossings(time, pad, middle, True)), (False, crossings(time, pad, middle, False)))}
    measured = sorted([(t, True) for t in instants[True]] + [(t, False) for t in instants[False]])

    # TRANSITIONS BY SLOT
    # Either input may leave first. Each order whose transitions match the pad's gives each crossing
    # its slot, and the order with the tighter delays is taken.
    swapped = [pattern[slot ^ 1] for slot in range(slots_total)]
    best = None
    for order in (pattern, swapped):
        expected = [(slot, bool(order[slot])) for slot in range(IDLE_SLOTS, slots_total)
                    if order[slot] != order[slot - 1]]
        if [rising for _, rising in expected] != [rising for _, rising in measured]:
            continue
        delays = {}
        for (slot, rising), (instant, _) in zip(expected, measured):
            delays.setdefault((slot % 2 == 0, rising), []).append(instant - (CLOCK_START + slot * UI))
        if len(delays) != 4:
            raise SimulationError("the pattern does not give rising and falling edges in both slot phases")
        spread = max(np.ptp(values) for values in delays.values())
        if best is None or spread < best[0]:
            best = (spread, delays)
    if best is None:
        raise SimulationError(f"the pad's {len(measured)} transitions follow neither order of the serialiser inputs")
    spread, delays = best
    if spread > 30e-12:
        raise SimulationError(f"a launch delay spreads by {spread * 1e12:.1f} ps over its edges")
    mean = {key: 1e12 * float(np.mean(values)) for key, values in delays.items()}

    def edge_time(rising, first, last):
        lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
        start = crossings(time, pad, lower if rising else upper, rising)
        end = crossings(time, pad, upper if rising else lower, rising)
        widths = [end[end > t][0] - t for t in start if np.any(end > t) and first < t < last]
        if not widths:
            raise SimulationError("no complete pad edge")
        return float(np.mean(widths))

    items = {"vddq_v": vddq, **codes,
             "rise_ps": 1e12 * edge_time(True, begin, time[-1]), "fall_ps": 1e12 * edge_time(False, begin, time[-1]),
             "delay_rise_even_ps": mean[True, True], "delay_fall_even_ps": mean[True, False],
             "delay_rise_odd_ps": mean[False, True], "delay_fall_odd_ps": mean[False, False]}
    parameters.write(folder / "driver.par", items)
    return items


# CHANNEL

def channel_deck(source_ohm):
    """Deck of the dq channel's pulse from a source of the driver's resistance, as (text, name)."""
    flat = UI - PULSE_EDGE
    lines = ["vterm term 0 {vddq}",
             f"vsource source 0 pulse(0 {{vddq}} {PULSE_START:.6g} {PULSE_EDGE:.6g} {PULSE_EDGE:.6g} {flat:.6g} 1)",
             f"rsource source near {source_ohm:.6g}",
             "xchannel near far dq_channel",
             f"rterm far term {TERM_OHM:g}",
             ".control", "set numdgt=15", f"tran {PULSE_STEP:g} {PULSE_STOP:g} 0 {PULSE_STEP:g}",
             "meas tran far_low find v(far) at=0", "meas tran far_peak max v(far)",
             "wrdata model_channel.txt v(far)", ".endc"]
    return deck("dq channel pulse from the driver's resistance into the DRAM termination", *lines,
                includes=["channel.sp"]), "model_channel"


def channel_block(folder, vddq, source_ohm, values=None):
    """Pulse response of one UI from a source of the driver's resistance into the DRAM termination.

    `values` holds the measures of the channel deck where it has run side by side, and the deck runs
    here where it has not.
    """
    if values is None:
        text, name = channel_deck(source_ohm)
        values = run(text, name, deck_folder(name))
    far_low, far_peak = require(values, "far_low", "far_peak")
    time, (far,) = read_columns(deck_folder("model_channel") / "model_channel.txt", 1)
    grid = np.arange(0, PULSE_STOP, PULSE_STEP)
    pulse = np.interp(grid, time, far) - far_low
    if not far_peak - far_low > 0.1 * (vddq - far_low):
        raise SimulationError(f"the far end rises {far_peak - far_low:.3f} V only")
    dc_ohm = far_low * TERM_OHM / (vddq - far_low) - source_ohm
    items = {"step_s": PULSE_STEP, "count": grid.size, "start_s": PULSE_START, "edge_s": PULSE_EDGE,
             "source_ohm": source_ohm, "term_ohm": TERM_OHM, "dc_ohm": dc_ohm,
             "low_v": far_low, "high_v": vddq, "pulse": pulse}
    parameters.write(folder / "channel.par", items)
    return items


# STROBE

def strobe_block(folder, vdd, spent, beside=()):
    """Centring code with its delays and step, and the strobe PSIJ from PSRR in both forms.

    The decks of `beside`, each (text, name), run side by side with the dc test, and their measures
    are returned after the block's items.
    """
    edges = {}
    code, delay, target = strobe_bench.centring_code(vdd, folder, edges)
    if 0 not in edges or code not in edges:
        raise SimulationError("the centring search lost edges at code 0 or at its own code")
    mean = {run_code: 0.5 * (found["rise"] + found["fall"]) for run_code, found in edges.items()}
    # the step per code from the nearest other code that the search ran, adjacent where it ended on two
    others = [other for other in mean if other != code]
    if not others:
        raise SimulationError("the centring search ran only one code")
    nearest = min(others, key=lambda other: abs(other - code))
    step = abs(mean[code] - mean[nearest]) / abs(code - nearest)
    spent["centring"] = cpu_seconds()

    candidates = strobe_bench.chain_candidates(corner()["netlist"].read_text())
    _, _, curves, t_p0, outcomes = strobe_bench.strobe_model(code, vdd, folder, candidates, spent, beside=beside)
    average = max(np.abs(curves[edge]).max() for edge in strobe_bench.OUTPUT)
    each = max(np.abs(curves[edge, "stage"]).max() for edge in strobe_bench.OUTPUT)
    items = {"code": code, "code0_ps": 1e12 * mean[0], "target_ps": 1e12 * target,
             "rise_ps": 1e12 * edges[code]["rise"], "fall_ps": 1e12 * edges[code]["fall"], "step_ps": 1e12 * step,
             "t_p0_ps": 1e12 * float(np.mean(list(t_p0.values()))),
             "average_ps_per_mv": average, "stage_ps_per_mv": each}
    parameters.write(folder / "strobe.par", items)
    return items, outcomes


# RECEIVER

# The first rank of rx_demux as the samplers' load, with ck2 held low: d drives one transparent and
# one closed transmission-gate latch input and the route. The whole rx_demux would add 132 devices a
# sampler to decks that only read the samplers.
DEMUX_INPUT = """.subckt demux_input d ck2 vdd vss
xclock_p ck2b ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xclock_n ck2b ck2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpass_on_n x_on ck2b d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpass_on_p x_on ck2 d vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpass_off_n x_off ck2 d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpass_off_p x_off ck2b d vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xgate_on_p xb_on x_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xgate_on_n xb_on x_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xgate_off_p xb_off x_off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xgate_off_n xb_off x_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Cwire_x_on x_on vss 1f  $ estimated wire load
Cwire_x_off x_off vss 1f  $ estimated wire load
Cwire_d d vss 7f  $ estimated wire load, rx_dq route and rx_demux input
.ends demux_input"""


def receiver_group(name, count, source="pad_source"):
    """count DQ as rx_dq from the pad on, with the demultiplexers' first rank as load."""
    times = f" m={count}" if count > 1 else ""
    to_vddq, to_vssq = read_timing.vref_units()
    return [
        f"Rpad_{name} {source} pad_{name} {27 / count:.6g}  $ channel and ODT seen from the pad",
        f"Cpad_{name} pad_{name} 0 {200 * count}f  $ pad and ESD of the channel end",
        f"Cwire_pad_{name} pad_{name} 0 {10 * count}f  $ estimated wire load, as in rx_dq",
        f"xpreamp_{name} pad_{name} vref en amp_p_{name} amp_n_{name} vdd 0 rx_preamp{times}",
        f"xcvref_q_{name} vref vddq cap_cmim w=30e-6 l=30e-6 m={to_vddq * count}",
        f"xcvref_s_{name} vref 0 cap_cmim w=30e-6 l=30e-6 m={to_vssq * count}",
        f"Cwire_vref_{name} vref 0 {10 * count}f  $ estimated wire load, as in rx_dq",
        f"Cwire_amp_p_{name} amp_p_{name} 0 {5 * count}f  $ estimated wire load, as in rx_dq",
        f"Cwire_amp_n_{name} amp_n_{name} 0 {5 * count}f  $ estimated wire load, as in rx_dq",
        f"xrise_{name} amp_p_{name} amp_n_{name} clk_rise rise_p_{name} rise_n_{name} vdd 0 rx_sampler{times}",
        f"xfall_{name} amp_p_{name} amp_n_{name} clk_fall fall_p_{name} fall_n_{name} vdd 0 rx_sampler{times}",
        f"Cwire_rise_{name} rise_p_{name} 0 {4 * count}f  $ estimated wire load, as in rx_dq",
        f"Cwire_fall_{name} fall_p_{name} 0 {4 * count}f  $ estimated wire load, as in rx_dq",
        f"xload_rise_{name} rise_p_{name} ck_low vdd 0 demux_input{times}",
        f"xload_fall_{name} fall_p_{name} ck_low vdd 0 demux_input{times}",
    ]


def receiver_bench(vref, vref_ohm):
    """Supplies, enable, strobes and vref of the receiver decks."""
    period = 2 * UI
    lines = ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Ven en_source 0 {vdd}", "Ren en_source en 1k",
             "Vck_low ck_low 0 0",
             f"Vref_source vref_source 0 {vref:.6g}", f"Rref vref_source vref {vref_ohm:.6g}  $ the DAC's output"]
    for name, start in (("clk_rise", RECEIVER_START), ("clk_fall", RECEIVER_START + UI)):
        lines += [f"V{name} {name}_source 0 pulse(0 {{vdd}} {start - RECEIVER_EDGE / 2:.6g} {RECEIVER_EDGE:.6g} "
                  f"{RECEIVER_EDGE:.6g} {UI - RECEIVER_EDGE:.6g} {period:.6g})",
                  f"R{name} {name}_source {name} {CLOCK_OHM:g}"]
    return lines + [DEMUX_INPUT]


def vref_dac(vddq):
    """vref at codes 0, VREF_CODE and 63, and the DAC's output resistance at VREF_CODE."""
    lines = ["Vddq vddq 0 {vddq}", "Iprobe 0 vref dc 0"]
    for bit in range(6):
        lines += [f"Vcode{bit} code{bit}_source 0 0", f"Rcode{bit} code{bit}_source code{bit} 1k"]
    lines += ["xdac code5 code4 code3 code2 code1 code0 vref vddq 0 rx_vref_dac", ".control"]
    for code in (0, 63, VREF_CODE):
        lines += [f"alter vcode{bit} dc = {vddq * ((code >> bit) & 1):.6g}" for bit in range(6)]
        lines += ["op", f"let vref_{code} = v(vref)", f"print vref_{code}"]
    lines += ["alter iprobe dc = 1e-6", "op", "let vref_probe = v(vref)", "print vref_probe", ".endc"]
    values = run(deck("rx_vref_dac at its ends and at the read code, and its output resistance", *lines), "model_dac")
    low, high, level, probe = require(values, "vref_0", "vref_63", f"vref_{VREF_CODE}", "vref_probe")
    return low, high, level, (probe - level) / 1e-6


def resolve_levels():
    return [-OVERDRIVES[0]] + [sign * drive for drive in OVERDRIVES for sign in (1, -1, 1, -1)]


def resolve_deck(vdd, vref, vref_ohm):
    """Deck of the rise sampler behind its preamp at each overdrive, both signs, no mismatch, as (text, name).

    The pad alternates sign at every clk_rise edge, half a UI before it, and the byte's other seven DQ
    sit on the same strobes and vref with their pads at vref.
    """
    period = 2 * UI
    levels = resolve_levels()
    points = [f"0 {vref + levels[0]:.6g}"]
    for edge in range(1, len(levels)):
        change = RECEIVER_START + edge * period - UI / 2
        points += [f"{change:.6g} {vref + levels[edge - 1]:.6g}", f"{change + RECEIVER_EDGE:.6g} {vref + levels[edge]:.6g}"]
    stop = RECEIVER_START + len(levels) * period
    measures = []
    for edge in range(1, len(levels)):
        origin = RECEIVER_START + edge * period - RECEIVER_EDGE
        high, low = ("rise_p_dut", "rise_n_dut") if levels[edge] > 0 else ("rise_n_dut", "rise_p_dut")
        measures += [f"meas tran clock_{edge} when v(clk_rise)={vdd / 2:.6g} rise={edge + 1}",
                     f"meas tran high_{edge} when v({high})={0.9 * vdd:.6g} rise=1 from={origin:.6g}",
                     f"meas tran low_{edge} when v({low})={0.1 * vdd:.6g} fall=1 from={origin:.6g}"]
    lines = receiver_bench(vref, vref_ohm) + [
        f"Vpad pad_source 0 pwl({' '.join(points)})",
        f"Vpad_other pad_other_source 0 {vref:.6g}",
        *receiver_group("other", 7, "pad_other_source"),
        *receiver_group("dut", 1),
        ".control", "save v(clk_rise) v(rise_p_dut) v(rise_n_dut)", f"tran 2p {stop:.6g}", *measures, ".endc"]
    return deck("rx_preamp and rx_sampler resolve at two overdrives, eight DQ on the strobes", *lines), "model_resolve"


def resolve_times(values):
    """Resolve time at each overdrive, the slower sign, from the measures of the resolve deck."""
    levels = resolve_levels()
    times = {}
    for edge in range(1, len(levels)):
        clock_time, high, low = require(values, f"clock_{edge}", f"high_{edge}", f"low_{edge}")
        delay = max(high, low) - clock_time
        if not 0 < delay < 2 * UI:
            raise SimulationError(f"edge {edge}: no full-swing decision of {levels[edge] * 1e3:+g} mV before the next edge")
        drive = abs(levels[edge])
        times[drive] = max(times.get(drive, 0.0), delay)
    return times


def offset_vectors():
    vectors = ["v(clk_rise)", "v(clk_fall)"]
    for index in range(RECEIVERS):
        vectors += [f"v(pad_dq{index})-v(vref)", f"v(rise_p_dq{index})-v(rise_n_dq{index})",
                    f"v(fall_p_dq{index})-v(fall_n_dq{index})"]
    return vectors


def offset_deck(folder, vref, vref_ohm):
    """Deck of the byte's eight DQ under the kit's mismatch with their pads ramping through vref, as (text, name).

    The corner's header is taken with its MOS section swapped for the same corner with mismatch, so every
    device of the eight receivers draws its own deviation from the header's fixed seed. The swapped
    header is written in `folder`.
    """
    header = corner()["header"].read_text()
    swapped, count = re.subn(r"(?m)^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", header)
    if count != 1:
        raise SimulationError(f"{corner()['header']} holds {count} sg13g2 low-voltage MOS sections, not one")
    mismatch = Path(folder) / "model_mismatch_header.spice"
    mismatch.write_text(swapped)

    stop = OFFSET_START + (RAMP_UI + 2) * UI
    lines = receiver_bench(vref, vref_ohm) + [
        f"Vpad pad_source 0 pwl(0 {vref - RAMP_SPAN:.6g} {OFFSET_START:.6g} {vref - RAMP_SPAN:.6g} "
        f"{OFFSET_START + RAMP_UI * UI:.6g} {vref + RAMP_SPAN:.6g})"]
    vectors = offset_vectors()
    for index in range(RECEIVERS):
        lines += receiver_group(f"dq{index}", 1)
    saves = sorted({node for vector in vectors for node in re.findall(r"v\((\w+)\)", vector)})
    lines += [".control", "set numdgt=15", "save " + " ".join(f"v({node})" for node in saves),
              f"tran 5p {stop:.6g}", "wrdata model_offset.txt " + " ".join(vectors), ".endc"]
    text = deck("rx_preamp and rx_sampler offsets of eight DQ under mismatch, pads ramping through vref", *lines)
    return text.replace(f".include {corner()['header']}", f".include {mismatch}", 1), "model_offset"


def sampler_offsets():
    """Input-referred offset of each of the byte's sixteen samplers behind its preamp, read from the decisions
    of the finished offset deck."""
    time, columns = read_columns(deck_folder("model_offset") / "model_offset.txt", len(offset_vectors()))
    vdd = corner()["vdd"]
    found = []
    for clock, first in ((columns[0], 0), (columns[1], 1)):
        edges = crossings(time, clock, vdd / 2, True)
        edges = edges[(edges > OFFSET_START) & (edges < time[-1] - 2 * UI)]
        if edges.size < RAMP_UI / 2 - 2:
            raise SimulationError(f"{edges.size} strobe edges in the offset ramp, too few")
        for index in range(RECEIVERS):
            pad, decision = columns[2 + 3 * index], columns[3 + 3 * index + first]
            inputs = np.interp(edges, time, pad)
            # read each decision just before the same sampler's next edge
            held = np.interp(edges + 2 * UI - 2 * RECEIVER_EDGE, time, decision)
            if np.any(np.abs(held) < vdd / 2):
                raise SimulationError(f"a sampler of DQ{index} holds no full-swing decision before its next edge")
            found.append(read_budget.decision_threshold(inputs, held > 0, 4 * RAMP_SLOPE))
    return np.array(found)


def receiver_decks(folder, vdd, vddq):
    """The Vref DAC's levels and output resistance, and the offset and resolve decks at its read code."""
    dac = vref_dac(vddq)
    _, _, vref, vref_ohm = dac
    return dac, [offset_deck(folder, vref, vref_ohm), resolve_deck(vdd, vref, vref_ohm)]


def receiver_block(folder, vddq, dac, resolve_values):
    """Aperture and input-referred offset of the preamp and samplers, and the Vref DAC's step and level, from the
    finished resolve and offset decks."""
    low, high, vref, vref_ohm = dac
    times = resolve_times(resolve_values)
    drives = sorted(times)
    aperture, tau = read_budget.aperture_voltage(drives, [times[drive] for drive in drives], RESOLVE_WINDOW)
    offsets = sampler_offsets()
    mean, sigma, _ = read_budget.offset_bound(offsets, OFFSET_SIGMAS)
    print("receiver offsets under mismatch (mV, rise samplers of DQ0 to DQ7, then fall samplers): "
          + " ".join(f"{1e3 * value:+.2f}" for value in offsets))
    items = {"resolve_large_ps": 1e12 * times[max(drives)], "resolve_small_ps": 1e12 * times[min(drives)],
             "overdrive_large_mv": 1e3 * max(drives), "overdrive_small_mv": 1e3 * min(drives),
             "tau_ps": 1e12 * tau, "window_ps": 1e12 * RESOLVE_WINDOW, "aperture_mv": 1e3 * aperture,
             "offset_mean_mv": 1e3 * mean, "offset_sigma_mv": 1e3 * sigma, "offset_samplers": offsets.size,
             "vref_fraction": vref / vddq, "vref_lsb_mv": 1e3 * (high - low) / 63, "vref_ohm": vref_ohm}
    parameters.write(folder / "receiver.par", items)
    return items


# PDN

def pdn_block(folder, vdd, pu_ohm):
    """Package L and R and decap C and ESR of each network, from the die impedance and the banks alone.

    The decap bank gives C at 20 MHz and its ESR at 300 MHz, and L and R are fitted to the die
    impedance from 10 MHz to 1 GHz.
    """
    _, (vddq_nf, vdd_nf, vddq_esr, vdd_esr) = pdn_bench.impedance()
    frequency, magnitudes = read_columns(folder / "pdn_impedance.txt", 2)
    items = {}
    for name, magnitude, nanofarad, esr in (("vddq", magnitudes[0], vddq_nf, vddq_esr),
                                            ("vdd", magnitudes[1], vdd_nf, vdd_esr)):
        henry, package, rms = supply_fit.fit_package(frequency, magnitude, 1e-9 * nanofarad, esr)
        print(f"{name} network: {1e9 * henry:.3f} nH and {1e3 * package:.1f} mohm to the board, "
              f"{nanofarad:.3f} nF with {esr:.3f} ohm on the die, fit within {100 * rms:.1f} % rms")
        items.update({f"{name}_nf": nanofarad, f"{name}_esr_ohm": esr, f"{name}_nh": 1e9 * henry,
                      f"{name}_ohm": package})
    dram = re.search(r"(?m)^\.subckt dram_dq .*\brdrive=([\d.]+)", (spice.ROOT / "spice" / "dram.sp").read_text())
    if not dram:
        raise SimulationError("spice/dram.sp does not set the DRAM driver's resistance")
    items.update({"vdd_v": vdd, "odt_ohm": pu_ohm * zq.SLICES / zq.ODT_SLICES, "dram_ohm": float(dram.group(1)),
                  "vdd_current_ma": 1e3 * pdn_bench.VDD_CURRENT, "vdd_ripple": pdn_bench.VDD_RIPPLE})
    parameters.write(folder / "pdn.par", items)
    return items


# READ BUDGET

def read_terms(blocks, noise):
    """Closure terms of the read eye at the sampler, in seconds."""
    channel, strobe, receiver, pdn = blocks["channel"], blocks["strobe"], blocks["receiver"], blocks["pdn"]

    # the read crosses the same channel from a DRAM driver of the same order as ours; its edge is added
    ramp = int(round(DRAM_EDGE / channel["step_s"]))
    pulse = np.convolve(channel["pulse"], np.ones(ramp) / ramp)
    bits = prbs.prbs7(prbs.PERIOD + 8)
    time, wave = read_budget.pattern_wave(pulse, channel["step_s"], bits, UI)
    middle = 0.5 * (channel["high_v"] - channel["low_v"])
    first, last = 4 * UI, (len(bits) - 2) * UI
    isi, instants = read_budget.crossing_spread(time, wave, middle, UI, first, last)
    slew = read_budget.edge_slew(time, wave, middle, instants)

    terms = {
        "channel ISI (PRBS7)": isi,
        "strobe PSIJ": read_budget.supply_jitter([strobe["average_ps_per_mv"], strobe["stage_ps_per_mv"]],
                                                 noise["vdd_pkpk_mv"]),
        "strobe DCD": 1e-12 * read_budget.duty_cycle_distortion(strobe["rise_ps"], strobe["fall_ps"]),
        "sampler aperture": 2 * read_budget.voltage_to_time(1e-3 * receiver["aperture_mv"], slew),
        "sampler offset": 2 * read_budget.voltage_to_time(
            1e-3 * (abs(receiver["offset_mean_mv"]) + OFFSET_SIGMAS * receiver["offset_sigma_mv"]), slew),
        "delay step": 1e-12 * strobe["step_ps"],
        "Vref step": read_budget.voltage_to_time(1e-3 * receiver["vref_lsb_mv"], slew),
        "VDDQ to threshold": read_budget.voltage_to_time(
            read_budget.threshold_share(receiver["vref_fraction"], pdn["dram_ohm"] + channel["dc_ohm"],
                                        pdn["odt_ohm"]) * 1e-3 * noise["vddq_pkpk_mv"], slew),
    }
    return terms, slew


# MAIN

def write_decks(folder, vdd, codes=None):
    """Driver codes and the pdn block, then the driver and channel decks of the write model."""
    driver = driver_codes(codes)
    pdn_block(folder, vdd, driver["pu_ohm"])
    source_ohm = 0.5 * (driver["pu_ohm"] + driver["pd_ohm"])
    return driver, source_ohm, [driver_deck(driver), channel_deck(source_ohm)]


def write_blocks(folder, vdd, vddq, spent=None, codes=None):
    """Parameter files of the blocks that the real-number model reads, for this bench and the lane."""
    spent = {} if spent is None else spent
    driver, source_ohm, decks = write_decks(folder, vdd, codes)
    _, channel_values = side_by_side(decks, WORKERS)
    driver_block(folder, vddq, driver)
    channel_block(folder, vddq, source_ohm, channel_values)
    spent["driver, channel and pdn"] = cpu_seconds()


def main():
    began = monotonic()
    where = corner()
    folder = where["dir"]
    vdd, vddq = where["vdd"], where["vddq"]
    spent = {}

    # BLOCK DECKS
    # The write and receiver decks run beside the strobe block's dc test, the longest deck.
    driver, source_ohm, write = write_decks(folder, vdd)
    dac, receiver = receiver_decks(folder, vdd, vddq)
    spent["codes, pdn and vref"] = cpu_seconds()
    decks = receiver + write
    _, outcomes = strobe_block(folder, vdd, spent, decks)
    values = {name: found for (_, name), found in zip(decks, outcomes)}
    spent["dc test and blocks"] = cpu_seconds()
    driver_block(folder, vddq, driver)
    channel_block(folder, vddq, source_ohm, values["model_channel"])
    receiver_block(folder, vddq, dac, values["model_resolve"])

    # MODEL
    blocks = parameters.load_all(folder)
    eyes, figures = write_model.write_eye(folder, write_model.build(folder))
    spent["model"] = cpu_seconds()

    # READ BUDGET
    terms, slew = read_terms(blocks, figures)
    eye_ui, closure = read_budget.read_eye(terms, DQS_JITTER, UI, BER)
    print(f"read budget at BER {BER:g}, data slew {slew * 1e-9:.2f} mV/ps at the threshold")
    for name, value in terms.items():
        print(f"  {name:22s} {value * 1e12:7.1f} ps")
    print(f"  {'DQS random jitter':22s} {read_budget.random_pkpk(DQS_JITTER, BER) * 1e12:7.1f} ps "
          f"({2 * read_budget.q_factor(BER):.2f} x {DQS_JITTER * 1e12:g} ps rms)")
    print(f"  {'total':22s} {closure * 1e12:7.1f} ps of {UI * 1e12:g} ps")
    receiver = blocks["receiver"]
    print(f"# read_eye_ui is a model estimate, not a simulation of the read: {DQS_JITTER * 1e12:g} ps rms "
          f"Gaussian jitter on DQS, VDD noise {figures['vdd_pkpk_mv']:.1f} mV pk-pk and VDDQ noise "
          f"{figures['vddq_pkpk_mv']:.1f} mV pk-pk from the model's own supply networks with eight DQ reading PRBS7, "
          f"the VDD load current an estimate, receiver offset |{receiver['offset_mean_mv']:.2f}| + {OFFSET_SIGMAS} x "
          f"{receiver['offset_sigma_mv']:.2f} mV from {receiver['offset_samplers']:.0f} samplers behind their preamps "
          f"under the kit's mismatch at this corner (one seed), aperture {receiver['aperture_mv']:.2f} mV for a "
          f"decision in {receiver['window_ps']:.0f} ps from the resolve runs at this corner, the read channel taken "
          f"as the write channel with a 50 ps DRAM edge")

    # design review DR1: where code 0 lands against the read eyes at the samplers after each DQS crossing
    strobe = blocks["strobe"]
    data_delay, _, _ = read_timing.dq_path_delay()
    left, right = 1e12 * data_delay + 0.5e12 * UI * (1 - eye_ui), 1e12 * data_delay + 0.5e12 * UI * (1 + eye_ui)
    print(f"strobe delay at code 0 {strobe['code0_ps']:.0f} ps; read eyes at 1e-12 from {left:.0f} to "
          f"{right:.0f} ps and from {left + UI * 1e12:.0f} to {right + UI * 1e12:.0f} ps after the DQS crossing, "
          f"the DQ path from the pad to the samplers taking {1e12 * data_delay:.1f} ps; "
          f"centring code {strobe['code']:.0f} at {0.5 * (strobe['rise_ps'] + strobe['fall_ps']):.0f} ps")

    for block, items in blocks.items():
        print(f"{block}: " + ", ".join(f"{name} {value:.4g}" for name, value in items.items() if np.ndim(value) == 0))
    report("write_eye_height_mv", eyes[0].height_mv)
    report("write_eye_width_ui", eyes[0].width_ui)
    report("write_eye_height_x8_mv", min(found.height_mv for found in eyes))
    report("write_eye_width_x8_ui", min(found.width_ui for found in eyes))
    report("vddq_pkpk_mv", figures["vddq_pkpk_mv"])
    report("vdd_pkpk_mv", figures["vdd_pkpk_mv"])
    report("psij_average_ps_per_mv", blocks["strobe"]["average_ps_per_mv"])
    report("psij_stage_ps_per_mv", blocks["strobe"]["stage_ps_per_mv"])
    report("read_eye_ui", eye_ui)
    report("dq_path_delay_ps", 1e12 * data_delay)
    marks = list(spent.values())
    phases = ", ".join(f"{name} {now - before:.0f} s" for name, before, now in zip(spent, [0.0] + marks[:-1], marks))
    print(f"cpu time {cpu_seconds():.0f} s ({phases}), wall time {monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, parameters.ParameterError, read_budget.BudgetError, write_model.ModelError,
            supply_fit.FitError, strobe_bench.psij.PsijError, strobe_bench.tie.TieError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
