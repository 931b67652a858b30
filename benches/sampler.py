import sys

from kawddr.spice import SimulationError, corner, deck, report, require, run

UI = 625e-12
PERIOD = 2 * UI
EDGE = 40e-12
START = 1e-9  # first clk_rise edge
CYCLES = 5
CODE = 29  # tap 101 of 144, 70.1 % of vddq
STEP = 0.01

# Resolve time: from clk_rise crossing vdd/2 at the sampler to the later of the rising output
# crossing 90 % and the falling output crossing 10 % of vdd. The NAND latch sets one side first,
# so the later of the two is the full-swing decision that the demultiplexer sees.


# The first rank of rx_demux as the samplers' load, with ck2 held low: d drives one transparent
# and one closed transmission-gate latch input, plus the route of rx_dq and rx_demux.
DEMUX_INPUT = [
    ".subckt demux_input d ck2 vdd vss",
    "xclock_p ck2b ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
    "xclock_n ck2b ck2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
    "xpass_on_n x_on ck2b d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
    "xpass_on_p x_on ck2 d vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
    "xpass_off_n x_off ck2 d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
    "xpass_off_p x_off ck2b d vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
    "xgate_on_p xb_on x_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
    "xgate_on_n xb_on x_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
    "xgate_off_p xb_off x_off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
    "xgate_off_n xb_off x_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
    "Cwire_x_on x_on vss 1f  $ estimated wire load",
    "Cwire_x_off x_off vss 1f  $ estimated wire load",
    "Cwire_d d vss 7f  $ estimated wire load, rx_dq route and rx_demux input",
    ".ends demux_input",
]


def code_sources(code):
    lines = []
    for bit in range(6):
        lines.append(f".param c{bit}={(code >> bit) & 1}")
        lines.append(f"Vcode{bit} code{bit}_source 0 {{vddq*c{bit}}}")
        lines.append(f"Rcode{bit} code{bit}_source code{bit} 1k")
    return lines


DAC = "xdac code5 code4 code3 code2 code1 code0 vref vddq 0 rx_vref_dac"


def transfer():
    """vref at every code, one operating point each."""
    lines = ["Vddq vddq 0 {vddq}", *code_sources(0), DAC, ".control"]
    for code in range(64):
        lines += [f"alterparam c{bit}={(code >> bit) & 1}" for bit in range(6)]
        lines += ["reset", "op", f"let vref_{code} = v(vref)", f"print vref_{code}"]
    lines += [".endc"]
    values = run(deck("rx_vref_dac transfer", *lines), "dac")
    return require(values, *[f"vref_{code}" for code in range(64)])


def pad_pattern():
    """The pad alternates -STEP, +STEP, ... around vref, changing mid-way through clk_rise low."""
    points = ["0 {vcm-%g}" % STEP]
    for cycle in range(1, CYCLES):
        change = START + (cycle - 1) * PERIOD + UI + UI / 2
        before = "{vcm%+g}" % (STEP if cycle % 2 == 0 else -STEP)
        after = "{vcm%+g}" % (STEP if cycle % 2 == 1 else -STEP)
        points += [f"{change:.4e} {before}", f"{change + EDGE:.4e} {after}"]
    return " ".join(points)


def resolve():
    parts = [
        ".param vcm={0.7*vddq}",
        "Vdd vdd 0 {vdd}",
        "Vddq vddq 0 {vddq}",
        *code_sources(CODE),
        DAC,
        f"Vpad pad_source 0 PWL({pad_pattern()})",
        f"Vclk_rise clk_rise_source 0 PULSE(0 {{vdd}} {START - EDGE / 2:.4e} {EDGE} {EDGE} {UI - EDGE} {PERIOD})",
        f"Vclk_fall clk_fall_source 0 PULSE(0 {{vdd}} {START + UI - EDGE / 2:.4e} {EDGE} {EDGE} {UI - EDGE} {PERIOD})",
        *DEMUX_INPUT,
        "* DQ under test as in rx_dq, each sampler loaded by a demultiplexer input",
        "Rpad pad_source pad 27  $ channel and ODT seen from the pad",
        "Cpad pad 0 200f  $ pad and ESD of the channel end",
        "Rclk_rise clk_rise_source clk_rise 50",
        "Rclk_fall clk_fall_source clk_fall 50",
        "Vck_low ck_low 0 0",
        "xsampler_rise pad vref clk_rise rise_p rise_n vdd 0 rx_sampler",
        "xsampler_fall pad vref clk_fall fall_p fall_n vdd 0 rx_sampler",
        "xload_rise rise_p ck_low vdd 0 demux_input",
        "xload_fall fall_p ck_low vdd 0 demux_input",
        "Cwire_pad pad 0 10f  $ estimated wire load, as in rx_dq",
        "Cwire_vref vref 0 10f  $ estimated wire load, as in rx_dq",
    ]

    names = {}
    for cycle in range(2, CYCLES + 1):
        origin = START + (cycle - 1) * PERIOD - EDGE
        high, low = ("rise_p", "rise_n") if cycle % 2 == 0 else ("rise_n", "rise_p")
        parts += [
            f".meas tran clock_{cycle} when v(clk_rise)={{vdd/2}} rise={cycle}",
            f".meas tran high_{cycle} when v({high})={{0.9*vdd}} rise=1 from={origin:.4e}",
            f".meas tran low_{cycle} when v({low})={{0.1*vdd}} fall=1 from={origin:.4e}",
        ]
        names[cycle] = (f"clock_{cycle}", f"high_{cycle}", f"low_{cycle}")
    stop = START + CYCLES * PERIOD
    parts += [
        f".meas tran vref_top max v(vref) from={START - EDGE:.4e} to={stop:.4e}",
        f".meas tran vref_bottom min v(vref) from={START - EDGE:.4e} to={stop:.4e}",
        ".control",
        "op",
        "let vref_rest = v(vref)",
        "print vref_rest",
        "alterparam vcm = $&vref_rest",
        "reset",
        f"tran 2p {stop:.4e}",
        ".endc",
    ]
    values = run(deck("rx_sampler resolve and vref kickback", *parts), "resolve")

    times = {}
    for cycle, keys in names.items():
        clock, high, low = require(values, *keys)
        delay = max(high, low) - clock
        if not 0 < delay < UI:
            raise SimulationError(f"cycle {cycle}: no correct full-swing decision within the clk high phase")
        times[cycle] = delay
    rest, top, bottom = require(values, "vref_rest", "vref_top", "vref_bottom")
    kickback = max(top - rest, rest - bottom)
    return times, kickback


def main():
    where = corner()
    levels = transfer()
    times, kickback = resolve()
    positive = max(delay for cycle, delay in times.items() if cycle % 2 == 0)
    negative = max(delay for cycle, delay in times.items() if cycle % 2 == 1)
    report("resolve_pos_ps", positive * 1e12)
    report("resolve_neg_ps", negative * 1e12)
    report("resolve_ps", max(positive, negative) * 1e12)
    report("vref_min_pct", 100 * min(levels) / where["vddq"])
    report("vref_max_pct", 100 * max(levels) / where["vddq"])
    report("vref_lsb_mv", 1e3 * (levels[-1] - levels[0]) / 63)
    report("dac_kickback_mv", kickback * 1e3)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
