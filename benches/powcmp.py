#!/usr/bin/env python3
"""Power comparator: ratio at which the decision flips over the ratio codes, nominal and with mismatch."""

import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lpf  # noqa: E402
from lepsa import bench  # noqa: E402
from lepsa.bench import BenchError  # noqa: E402

# comparator protocol
AUTOZERO = 8e-9
WINDOW = 63.5e-9  # 127 clk2g cycles
GAP = 1e-9
CONTROL_EDGE = 20e-12
CONTROL_RESISTANCE = 200
READ_DELAY = 1e-9  # up is valid this long after strobe falls
DECISION_TRAIN = (-20, 200, 4)  # breakpoints around each fall of strobe: first, last, spacing in ps

# test signals at the filters' outputs
LOW_CYCLES = 6
LOW_FREQUENCY = LOW_CYCLES / WINDOW
HIGH_CYCLES = 36
HIGH_FREQUENCY = HIGH_CYCLES / WINDOW
LOW_AMPLITUDE = 0.05  # differential peak at lpf1's output
LOW_CM = 0.48
HIGH_CM = 0.55
MAX_STEP = "100p"

# The auto-zero shorts lpf1's output, which then recovers over the first ns of the window, and
# the power lost depends on where the lpf1 tone stands when az falls: about 5 % of the ratio
# between a zero crossing and a peak at tt. Data arrives at random phase, so the bench takes
# the mean of a window that starts at a zero crossing (0 degrees) and one that starts at a
# peak (90), which is exact for a loss that is quadratic in the signal. The bench's auto-zero
# is stretched to 9.6 ns so that every period holds whole cycles of both tones and each
# window starts where we set it.
BENCH_AUTOZERO = WINDOW / LOW_CYCLES - GAP
SLOPE_RATIO = 1.05
CODES = (34, 68, 100)
CHECK_CODE = 68  # this deck goes on with a slope window and a window without signal
SEEDS = (1, 2, 3)
SEED_CODE = 68
SIGMA_UNIT = 7.5e-3
# Decisions must follow lip - lin once it is clear of the latch threshold found below, by this
# much and by the half width of the threshold's bracket.
VOTE_FLOOR = 2e-3
HELD = ("ga", "gb", "kp", "kn", "jp", "jn", "lip", "lin")
TRACED = HELD + ("yp", "yn", "wp", "wn", "zp", "zn", "a", "b")
STORES = {"csp": ("kp", "yp"), "csn": ("kn", "yn"), "cwp": ("jp", "wp"), "cwn": ("jn", "wn"),
          "czp": ("lip", "zp"), "czn": ("lin", "zn")}

# latch threshold
# The StrongARM's own offset does not show at lip - lin, so the bench finds it from decisions.
# The latch part of the comparator (control, lip and lin with their stores, StrongARM, buffers,
# set-reset latch) is cut out of each seed's netlist and decides on its own, with a source in
# series with the gate of Nli2 that shifts its input by a known amount. Each deck makes one
# decision in the middle of the bracket left by the decks before, from four sigma of the input
# pair either way, so three decks leave half a sigma, 0.2 % of ratio at slow. A copy has a fifth
# of the comparator's devices and decides 2.5 ns after its operating point, so twenty seeds cost
# about one and a half ladders of eight windows on the whole comparator.
LATCH_GATE = "Nli2"
LATCH_SEEDS = tuple(range(1, 21))
LATCH_SIGMAS = 4
LATCH_DECKS = 3
LATCH_AUTOZERO = 2e-9
LATCH_WINDOW = 0.5e-9
# The deck ends before az rises again, where the solver stalled at fast; up has reached its
# rail 0.5 ns after strobe at every corner.
LATCH_READ = 0.6e-9
LATCH_DEVICES = re.compile(r"(naz|nep|nen|nl|nbo|nbp\d|nsq|nsb|nup|cbo|cbp|cz[pnab]|rz[ab]|rr|cr|xrz)", re.IGNORECASE)
LATCH_PORTS = ("strobe", "az", "up", "vdd", "vss")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE value with its scale suffix, such as 5.81k or 153.5f."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE value")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def source(values):
    """A filter's output as the lane instantiates it (benches/lpf.py): load resistor and the whole
    capacitance on the output, the comparator's inputs included, which sets the pole, then the
    filter's own share of it, since the comparator and the route bring the rest."""
    capacitance = spice_number(values["cload"])
    return (spice_number(values["rload"]), capacitance), capacitance - spice_number(values["cext"])


# the filters' outputs as sources
(LOW_SOURCE, LOW_OWN), (HIGH_SOURCE, HIGH_OWN) = source(lpf.LOW), source(lpf.HIGH)


def period(window=WINDOW, autozero=AUTOZERO):
    return autozero + window + GAP


def strobe_falls(count, window=WINDOW, autozero=AUTOZERO):
    return [index * period(window, autozero) + autozero + window for index in range(count)]


def protocol_lines(instance, vdd, count, window=WINDOW, autozero=AUTOZERO):
    """az and strobe for count windows through the control resistance, the set-reset latch's
    starting state and the breakpoints that the decisions need."""
    cycle = period(window, autozero)
    lines = [
        f"Vaz azs 0 pulse({vdd} 0 {autozero:.6e} {CONTROL_EDGE} {CONTROL_EDGE} {window + GAP - CONTROL_EDGE:.6e} {cycle:.6e})",
        f"Vst sts 0 pulse(0 {vdd} {autozero:.6e} {CONTROL_EDGE} {CONTROL_EDGE} {window - CONTROL_EDGE:.6e} {cycle:.6e})",
        f"Raz azs az {CONTROL_RESISTANCE}",
        f"Rst sts strobe {CONTROL_RESISTANCE}",
    ]
    # The StrongARM stalls the solver after a long step, so each decision gets a train of
    # breakpoints from just before the fall of strobe until up has settled. A fine step over
    # the whole run would cost ten times the time.
    first, last, spacing = DECISION_TRAIN
    points = ["0 0"]
    for fall in strobe_falls(count, window, autozero):
        for index, step in enumerate(range(first, last, spacing)):
            points.append(f"{fall + step * 1e-12:.6e} {(index % 2) * 1e-6:.1e}")
    lines += [f"Vbp bp 0 pwl({' '.join(points)})", "Rbp bp 0 1k"]
    # The set-reset latch has a metastable dc solution, so the operating point gets a state.
    # The held nodes need no help there: az is high at time zero, so every one of them is
    # tied to its source.
    lines += [".options gmin=1e-15", f".ic v({instance}.q)=0 v({instance}.qb)={vdd}"]
    return lines


def votes(result, vdd, count, window=WINDOW, autozero=AUTOZERO, node="v(up)", delay=READ_DELAY):
    """Decision of each window, read delay after the fall of strobe."""
    times = np.array(strobe_falls(count, window, autozero)) + delay
    if result.scale[-1] < times[-1]:
        raise BenchError(f"the transient ends at {result.scale[-1]:.4g} s, before the last decision is read")
    levels = np.interp(times, result.scale, result[node])
    if not np.all(np.isfinite(levels)):
        raise BenchError(f"{node} holds NaN or infinite values")
    return [bool(level > vdd / 2) for level in levels]


def staircase(values, cycle):
    """PWL text that holds one value a period and moves to the next 1 to 2 ns into the period,
    while az is high."""
    points = [f"0 {values[0]:.6g}"]
    for index in range(1, len(values)):
        start = index * cycle
        points.append(f"{start + 1e-9:.6e} {values[index - 1]:.6g}")
        points.append(f"{start + 2e-9:.6e} {values[index]:.6g}")
    return "pwl(" + " ".join(points) + ")"


def split_subckts(text):
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = [line]
        elif current:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return blocks


def mismatched_netlist(text, seed):
    """powcmp and its helpers flattened one level, with a delvtrand drawn for every device."""
    blocks = split_subckts(text)
    if "powcmp" not in blocks:
        raise BenchError("powcmp is not in the netlist")
    generator = np.random.default_rng(seed)
    output, copies = [], []

    def vary(line, values):
        words = line.split()
        fins = None
        for word in words:
            if word.lower().startswith("nfin="):
                expression = word.split("=", 1)[1].strip("{}")
                fins = eval(expression, {}, dict(values))
        if fins is None:
            raise BenchError(f"no fin count in '{line}'")
        shift = generator.normal(0, SIGMA_UNIT / math.sqrt(fins))
        return f"{line} delvtrand={shift:.6e}"

    for line in blocks["powcmp"]:
        words = line.split()
        if words and words[0][0] in "Nn":
            output.append(vary(line, {}))
        elif words and words[0][0] in "Xx" and any(word.startswith("powcmp_") for word in words):
            model = next(word for word in words if word.startswith("powcmp_"))
            header = blocks[model][0].split()
            values = {}
            for word in header[2:] + words:
                if "=" in word:
                    key, value = word.split("=")
                    values[key] = float(value)
            name = f"{model}_{words[0]}"
            body = [f".subckt {name} " + " ".join(word for word in header[2:] if "=" not in word)]
            for inner in blocks[model][1:]:
                inner_words = inner.split()
                if inner_words and inner_words[0][0] in "Nn":
                    resolved = re.sub(r"nfin=\{([^}]*)\}",
                                      lambda match: f"nfin={int(round(eval(match.group(1), {}, values)))}",
                                      inner)
                    body.append(vary(resolved, values))
                else:
                    body.append(inner)
            copies += body
            output.append(" ".join(word for word in words if word != model and "=" not in word) + f" {name}")
        else:
            output.append(line)
    others, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].startswith("powcmp"):
            skipping = True
        if not skipping:
            others.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(others + output + copies) + "\n"


def pole_gain(source, frequency):
    """Deck expression that undoes the source's own low-pass at the test frequency."""
    resistance, capacitance = source
    product = f"{2 * math.pi * frequency * resistance * capacitance:.6g}*rscale*cscale"
    return f"sqrt(1+({product})*({product}))"


def deck(env, windows, title="power comparator, flip ratio", max_step=MAX_STEP, window=WINDOW,
         autozero=BENCH_AUTOZERO):
    """The comparator driven through both filters' output impedances, one window per entry."""
    vdd = env.vdd
    count = len(windows)
    cycle = period(window, autozero)
    stop = count * cycle + READ_DELAY

    def pwl(values):
        return staircase(values, cycle)

    lows = [0.0 if ratio is None else LOW_AMPLITUDE for _, ratio, _ in windows]
    highs = [0.0 if ratio is None else LOW_AMPLITUDE * math.sqrt(code / 10 * ratio) for code, ratio, _ in windows]
    phases = [math.radians(phase) for _, _, phase in windows]
    lines = bench.deck_head(title, env) + [
        "Vdd vdd 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "xbias vbn vddb 0 bias",
        "",
        "* filter outputs",
        "* Amplitudes and the lpf1 phase change while az is high; the amplitudes are raised by",
        "* the source's own pole, so the pins see the stated powers.",
        f".param lowgain={{{pole_gain(LOW_SOURCE, LOW_FREQUENCY)}}}",
        f".param highgain={{{pole_gain(HIGH_SOURCE, HIGH_FREQUENCY)}}}",
        f"Val al 0 {pwl(lows)}",
        f"Vah ah 0 {pwl(highs)}",
        f"Vlph lph 0 {pwl(phases)}",
        f"Blp slp 0 V={LOW_CM}*{vdd}/0.7+0.5*lowgain*v(al)*sin(2*pi*{LOW_FREQUENCY:.8g}*(time-{BENCH_AUTOZERO:.8e})+v(lph))",
        f"Bln sln 0 V={LOW_CM}*{vdd}/0.7-0.5*lowgain*v(al)*sin(2*pi*{LOW_FREQUENCY:.8g}*(time-{BENCH_AUTOZERO:.8e})+v(lph))",
        f"Bhp shp 0 V={HIGH_CM}*{vdd}/0.7+0.5*highgain*v(ah)*sin(2*pi*{HIGH_FREQUENCY:.8g}*time)",
        f"Bhn shn 0 V={HIGH_CM}*{vdd}/0.7-0.5*highgain*v(ah)*sin(2*pi*{HIGH_FREQUENCY:.8g}*time)",
        f"Rlp slp lp {{{LOW_SOURCE[0]}*rscale}}",
        f"Rln sln ln {{{LOW_SOURCE[0]}*rscale}}",
        f"Rhp shp hp {{{HIGH_SOURCE[0]}*rscale}}",
        f"Rhn shn hn {{{HIGH_SOURCE[0]}*rscale}}",
        f"Clp lp 0 {{{LOW_OWN}*cscale}}",
        f"Cln ln 0 {{{LOW_OWN}*cscale}}",
        f"Chp hp 0 {{{HIGH_OWN}*cscale}}",
        f"Chn hn 0 {{{HIGH_OWN}*cscale}}",
        *[f"Cw_{node} {node} 0 {{cwire+route_{route}}}" for node, route in
          (("lp", "l1p"), ("ln", "l1n"), ("hp", "l2p"), ("hn", "l2n"))],
        "",
        "* comparator and its control",
    ]
    for bit in range(7):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code, _, _ in windows]
        lines.append(f"Vr{bit} sr{bit} 0 {pwl(levels)}")
        lines.append(f"Rr{bit} sr{bit} r{bit} {CONTROL_RESISTANCE}")
    lines += ["xdut lp ln hp hn strobe az r0 r1 r2 r3 r4 r5 r6 up vbn vdd 0 powcmp", "Cup up 0 2f"]
    lines += protocol_lines("xdut", vdd, count, window, autozero)
    saved = " ".join(f"v(xdut.{node})" for node in TRACED)
    lines += [".options klu", f".save v(up) v(lp) v(ln) v(hp) v(hn) {saved} i(vdd)", f".tran {max_step} {stop:.6e}"]
    return lines, stop


@dataclasses.dataclass
class Windows:
    decisions: list
    differences: list  # lip - lin just before each decision
    ratios: list  # P2/P1 at the pins after lpf1 has recovered from the auto-zero, None without signal
    moves: dict  # node: its movement over each window, from the fall of az to the fall of strobe
    power: float


def measure(result, vdd, windows, window=WINDOW, autozero=BENCH_AUTOZERO):
    count = len(windows)
    falls = np.array(strobe_falls(count, window, autozero))
    time = result.scale
    difference = result["v(xdut.lip)"] - result["v(xdut.lin)"]
    differences = list(np.interp(falls - 0.05e-9, time, difference))
    moves = {}
    for node in TRACED:
        wave = result[f"v(xdut.{node})"]
        moves[node] = list(np.interp(falls, time, wave) - np.interp(falls - window, time, wave))
    if not np.all(np.isfinite(differences)) or not all(np.all(np.isfinite(move)) for move in moves.values()):
        raise BenchError("the latch inputs or the comparator's nodes hold NaN or infinite values")
    ratios = [None if ratio is None else
              pin_ratio(time, result["v(hp)"] - result["v(hn)"], result["v(lp)"] - result["v(ln)"], fall)
              for fall, (_, ratio, _) in zip(falls, windows)]
    supply = result["i(vdd)"]
    inside = time >= autozero
    if np.count_nonzero(inside) < 2:
        raise BenchError("no supply current after the first auto-zero")
    current = np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return Windows(votes(result, vdd, count, window, autozero), differences, ratios, moves, -current * vdd)


def tone_power(time, wave, frequency):
    """Mean square of the tone at frequency in a sampled wave, fitted to the samples as they fall,
    so that the simulator's step does not bias it."""
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return (sine ** 2 + cosine ** 2) / 2


def pin_ratio(time, high, low, fall, cycles=4):
    """P2/P1 at the pins over the last whole lpf1 cycles before the fall of strobe. The pins
    carry the filters' outputs under the comparator's own load, so the ratio does not rest on
    an estimate of the filters' output impedance."""
    start = fall - cycles / LOW_FREQUENCY
    inside = (time >= start) & (time <= fall)
    if time[0] > start or time[-1] < fall or np.count_nonzero(inside) < 8 * cycles:
        raise BenchError(f"too few pin voltages from {start:.4g} s to {fall:.4g} s")
    powers = [tone_power(time[inside], wave[inside], frequency)
              for wave, frequency in ((high, HIGH_FREQUENCY), (low, LOW_FREQUENCY))]
    if not np.all(np.isfinite(powers)) or powers[1] < 1e-8:
        raise BenchError(f"lpf1 pins carry no signal before {fall:.4g} s")
    return powers[0] / powers[1]


def simulate(env, name, windows, max_step=MAX_STEP, window=WINDOW, autozero=BENCH_AUTOZERO):
    lines, stop = deck(env, windows, max_step=max_step, window=window, autozero=autozero)
    _, result = bench.run(env.folder, name, lines, stop=stop)
    return measure(result, env.vdd, windows, window, autozero)


def slope(ratios, differences):
    """Change of lip - lin per unit of ratio over nominal between two windows at one phase."""
    if len(ratios) != 2 or len(differences) != 2 or not np.all(np.isfinite(list(ratios) + list(differences))):
        raise BenchError(f"a slope needs two finite ratios and differences: {ratios}, {differences}")
    if ratios[1] == ratios[0]:
        raise BenchError(f"both slope windows hold the ratio {ratios[0]:.4g}")
    value = (differences[1] - differences[0]) / (ratios[1] - ratios[0])
    if not value < 0:
        raise BenchError(f"lip - lin does not fall as the h power rises: {differences[0] * 1e3:.3g} mV at "
                         f"{ratios[0]:.4g}, {differences[1] * 1e3:.3g} mV at {ratios[1]:.4g}")
    return value


def flip(ratios, differences, per_unit):
    """Ratio over nominal at which lip - lin crosses zero, the mean over the phases' windows."""
    if len(ratios) != len(differences) or not ratios:
        raise BenchError(f"{len(differences)} latch differences for {len(ratios)} ratios")
    if not np.all(np.isfinite(list(ratios) + list(differences))) or not per_unit < 0:
        raise BenchError(f"cannot place the flip: ratios {ratios}, differences {differences}, slope {per_unit}")
    return float(np.mean([ratio - difference / per_unit for ratio, difference in zip(ratios, differences)]))


def check_votes(decisions, differences, floor=VOTE_FLOOR, latch=0.0):
    """Every decision must follow the sign of lip - lin over the latch threshold where that is
    clear of the floor."""
    for decision, difference in zip(decisions, differences):
        if abs(difference - latch) > floor and decision != (difference > latch):
            raise BenchError(f"up = {int(decision)} against a latch difference of {difference * 1e3:.3g} mV "
                             f"and a threshold of {latch * 1e3:.3g} mV")


def windows_for(code, sloped=False, check=False, opposite=False):
    """(code, ratio over nominal, lpf1 phase in degrees) of each window; a ratio of None is a
    window without signal. The code is a static register, so it never changes inside a run.

    The first window is not measured: the coupling nodes' common mode takes the whole of it to
    follow the signal, which moved lip - lin by up to 3 mV at tt. Each window at 0 degrees
    follows one that ended at an lpf1 zero crossing, because the coupling nodes keep what the
    pins carried when az rose and the next window's tone would otherwise meet that charge in
    step."""
    windows = [(code, 1.0, 0), (code, 1.0, 0)]
    if opposite:
        windows.append((code, 1.0, 180))
    if sloped:
        windows += [(code, SLOPE_RATIO, 0), (code, 1.0, 90)]
    if check:
        windows.append((code, None, 0))
    return windows


def code_run(env, code, phase_shift=None, per_unit=None, check=False, name=None, latch=0.0, opposite=False,
             floor=VOTE_FLOOR):
    """Flip ratio over nominal at one code with the lpf1 tone's phases averaged, and the
    measured windows. Without a slope the deck measures its own and the shift of the flip
    between the phases; otherwise both come from the check code, the slope scaled to the code
    since the h power at the flip grows with it.

    With opposite, a window at 180 degrees follows and the flip at 0 degrees is the mean of
    the two. A term linear in the lpf1 signal, such as a squarer's offset times lpf1's recovery
    from the auto-zero, then cancels, as it does over data at random phase; the quadratic loss
    that the 90 degree shift measures is the same at 0 and 180 degrees."""
    if opposite and per_unit is None:
        raise BenchError("a run at 180 degrees needs the check code's slope and shift")
    windows = windows_for(code, per_unit is None, check, opposite)
    measured = simulate(env, name or f"code{code}", windows)
    check_votes(measured.decisions, measured.differences, floor, latch)
    nominal = code / 10
    ratios = [None if ratio is None else ratio / nominal for ratio in measured.ratios]
    differences = measured.differences
    if per_unit is None:
        per_unit = slope(ratios[1:3], differences[1:3])
        phase_shift = flip([ratios[3]], [differences[3]], per_unit) - flip([ratios[1]], [differences[1]], per_unit)
    else:
        per_unit = per_unit * code / CHECK_CODE
    measured_at_zero = [1, 2] if opposite else [1]
    value = flip([ratios[index] for index in measured_at_zero], [differences[index] for index in measured_at_zero],
                 per_unit) + phase_shift / 2
    return {"flip": value, "slope": per_unit, "phase_shift": phase_shift, "windows": measured}


def ratio_errors(env, runs=None, check=False, latch=0.0):
    """{ratio code: fractional error of the flip ratio} at the environment's corner, for every
    code from the first to the last of CODES, linear in the code between the measured ones.
    The flips are read at lip - lin, where nominal devices leave no latch threshold."""
    runs = {} if runs is None else runs
    runs[CHECK_CODE] = code_run(env, CHECK_CODE, check=check, latch=latch)
    reference = runs[CHECK_CODE]
    for code in CODES:
        if code != CHECK_CODE:
            runs[code] = code_run(env, code, reference["phase_shift"], reference["slope"], latch=latch)
    measured = [runs[code]["flip"] - 1 for code in CODES]
    return {code: float(np.interp(code, CODES, measured)) for code in range(CODES[0], CODES[-1] + 1)}


def hold_figures(measured, per_unit):
    """Over the window without signal: how far the charge on the held capacitors moves (the
    memory gates against vdd, the offset stores across their plates), and where lip - lin ends
    against the change that one percent of ratio makes."""
    moves = {node: move[-1] for node, move in measured.moves.items()}
    droop = {"ga": moves["ga"], "gb": moves["gb"]}
    droop.update({store: moves[plate] - moves[other] for store, (plate, other) in STORES.items()})
    pairs = (("ga", "gb"), ("csp", "csn"), ("cwp", "cwn"), ("czp", "czn"))
    return {
        "hold_droop_mv": max(abs(value) for value in droop.values()) * 1e3,
        "hold_droop_differential_mv": max(abs(droop[first] - droop[second]) for first, second in pairs) * 1e3,
        "hold_offset_pct": abs(measured.differences[-1] / per_unit) * 100,
    }


def latch_sigma(text):
    """Sigma of the StrongARM's offset at lip - lin from its input pair's fins in the netlist.
    Nothing stores this offset, so it reaches the decision whole. The latch's other devices
    add to it, which the seeds measure."""
    blocks = split_subckts(text)
    fins = [re.search(r"nfin=(\d+)", line) for line in blocks.get("powcmp", []) if line.split()[:1] in (["Nli1"], ["Nli2"])]
    if len(fins) != 2 or not all(fins):
        raise BenchError("the StrongARM input pair Nli1, Nli2 is not in the powcmp netlist")
    return math.sqrt(sum(SIGMA_UNIT ** 2 / int(match.group(1)) for match in fins))


def offset_netlist(text, offsets, cycle, subckt="powcmp"):
    """The netlist with a source in series with the gate of the StrongARM's lin device, one
    offset a period."""
    lines = text.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif inside and words and words[0] == LATCH_GATE:
            if len(words) < 5:
                raise BenchError(f"cannot read the gate of '{line}'")
            gate = words[2]
            words[2] = f"{gate}_offset"
            lines[index] = " ".join(words)
            lines.insert(index + 1, f"Vlatch_offset {gate}_offset {gate} {staircase(offsets, cycle)}")
            return "\n".join(lines) + "\n"
    raise BenchError(f"{LATCH_GATE} is not in the {subckt} netlist")


def threshold(differences, offsets, decisions):
    """Latch threshold at lip - lin, with the highest input that decided down and the lowest that
    decided up around it. The latch sees lip - lin less the series offset."""
    if not len(differences) == len(offsets) == len(decisions) or not decisions:
        raise BenchError(f"{len(differences)} differences, {len(offsets)} offsets, {len(decisions)} decisions")
    inputs = np.array(differences, dtype=float) - np.array(offsets, dtype=float)
    if not np.all(np.isfinite(inputs)):
        raise BenchError("the ladder's latch inputs hold NaN or infinite values")
    chosen = np.array(decisions, dtype=bool)
    if chosen.all() or not chosen.any():
        raise BenchError(f"every decision of the ladder from {inputs.min() * 1e3:.3g} to {inputs.max() * 1e3:.3g} mV "
                         f"was {int(chosen[0])}")
    lower, upper = inputs[~chosen].max(), inputs[chosen].min()
    if lower > upper:
        raise BenchError(f"the latch decided down at {lower * 1e3:.3g} mV and up at {upper * 1e3:.3g} mV")
    return float((lower + upper) / 2), float(lower), float(upper)


def latch_netlist(text, seed):
    """The latch part of powcmp with seed's mismatch, as subckt powcmp_latch_SEED with ports
    strobe, az, up, vdd and vss. Its transmission gates come along as copies of their own."""
    blocks = split_subckts(mismatched_netlist(text, seed))
    name = f"powcmp_latch_{seed}"
    kept, models = [], []
    for line in blocks["powcmp"][1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or not LATCH_DEVICES.match(words[0]):
            continue
        if words[0][0] in "Xx":
            models.append(words[-1])
            words[-1] = f"{words[-1]}_{seed}"
        kept.append(" ".join(words))
    nodes = {word for line in kept for word in line.split()[1:] if "=" not in word}
    for line in blocks["powcmp"]:
        words = line.split()
        if words and words[0].startswith("Cw_") and words[1] in nodes and words[1] not in LATCH_PORTS:
            kept.append(line)
    if LATCH_GATE not in {line.split()[0] for line in kept} or not models:
        raise BenchError(f"the latch of powcmp (its {LATCH_GATE} and reset gates) is not in the netlist")
    copies = []
    for model in models:
        body = blocks[model]
        copies += [body[0].replace(model, f"{model}_{seed}", 1)] + body[1:-1] + [f".ends {model}_{seed}"]
    return "\n".join([f".subckt {name} " + " ".join(LATCH_PORTS)] + kept + [f".ends {name}"] + copies) + "\n"


def latch_deck(env, netlist, seed, offsets, name):
    """One seed's latch copy deciding once a period with the given offsets at the gate of Nli2;
    returns lip - lin before each decision and the decisions."""
    cycle = period(LATCH_WINDOW, LATCH_AUTOZERO)
    library = env.folder / f"{name}.spice"
    library.write_text(offset_netlist(netlist, offsets, cycle, f"powcmp_latch_{seed}"))
    lines = bench.deck_head("power comparator, latch threshold of one seed", env, [library])
    lines += ["Vdd vdd 0 {vdd}", f"xl strobe az up vdd 0 powcmp_latch_{seed}", "Cup up 0 2f"]
    lines += protocol_lines("xl", env.vdd, len(offsets), LATCH_WINDOW, LATCH_AUTOZERO)
    falls = np.array(strobe_falls(len(offsets), LATCH_WINDOW, LATCH_AUTOZERO))
    stop = falls[-1] + LATCH_READ + 0.1e-9
    lines += [".options klu", ".save v(up) v(xl.lip) v(xl.lin)", f".tran {MAX_STEP} {stop:.6e}"]
    _, result = bench.run(env.folder, name, lines, stop=stop)
    differences = np.interp(falls - 0.05e-9, result.scale, result["v(xl.lip)"] - result["v(xl.lin)"])
    if not np.all(np.isfinite(differences)):
        raise BenchError(f"{name}: lip - lin holds NaN or infinite values")
    levels = np.interp(falls + LATCH_READ, result.scale, result["v(up)"])
    if np.any(np.abs(levels - env.vdd / 2) < 0.4 * env.vdd):
        raise BenchError(f"{name}: up has not settled {LATCH_READ * 1e9:.3g} ns after strobe: {levels} V")
    return list(differences), votes(result, env.vdd, len(offsets), LATCH_WINDOW, LATCH_AUTOZERO, delay=LATCH_READ)


def latch_search(env, text, seed, span, decks=LATCH_DECKS):
    """Threshold of one seed's StrongARM at lip - lin and the half width of the bracket left
    around it. Each deck aims one decision at the middle of the bracket, +-span at first, with
    the residual lip - lin of the deck before."""
    netlist = latch_netlist(text, seed)
    lower, upper = -span, span
    differences, offsets, decisions = [], [], []
    residual = 0.0
    for index in range(decks):
        offset = residual - (lower + upper) / 2
        (difference,), (decision,) = latch_deck(env, netlist, seed, [offset], f"latch{seed}_{index}")
        if decision:
            upper = min(upper, difference - offset)
        else:
            lower = max(lower, difference - offset)
        differences.append(difference)
        offsets.append(offset)
        decisions.append(decision)
        residual = difference
    value, lower, upper = threshold(differences, offsets, decisions)
    return value, (upper - lower) / 2


def latch_thresholds(env, seeds=LATCH_SEEDS):
    """{seed: StrongARM threshold at lip - lin} over the latch seeds, and the widest half bracket."""
    text = Path(env.netlist).read_text()
    span = LATCH_SIGMAS * latch_sigma(text)
    values, resolution = {}, 0.0
    for seed in seeds:
        values[seed], half_width = latch_search(env, text, seed, span)
        resolution = max(resolution, half_width)
    return values, resolution


def spread(fronts, latches, per_unit, front_seeds, latch_seeds=LATCH_SEEDS):
    """Mean and sigma of the flip ratio's error at the seed code, and |mean| + 3 sigma.

    fronts holds each front seed's flip read at lip - lin, latches each latch seed's threshold
    at lip - lin, and per_unit the change of lip - lin per unit of ratio. The two parts come from
    different devices, so their means and variances add."""
    for label, values, seeds in (("front", fronts, front_seeds), ("latch", latches, latch_seeds)):
        if sorted(values) != sorted(seeds) or len(seeds) < 2:
            raise BenchError(f"{label} seeds {sorted(values)} against {sorted(seeds)}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values.values()):
            raise BenchError(f"{label} seeds hold a value that is not a finite number: {values}")
    if not (isinstance(per_unit, (int, float)) and per_unit < 0):
        raise BenchError(f"the slope {per_unit} does not fall as the h power rises")
    front = np.array([fronts[seed] - 1 for seed in front_seeds])
    latch = np.array([latches[seed] / per_unit for seed in latch_seeds])
    mean = float(front.mean() + latch.mean())
    sigma = float(math.sqrt(front.var(ddof=1) + latch.var(ddof=1)))
    return {"mean": mean, "sigma": sigma, "front_sigma": float(front.std(ddof=1)),
            "latch_sigma": float(latch.std(ddof=1)), "bound": abs(mean) + 3 * sigma}


def main():
    env = bench.environment()
    text = Path(env.netlist).read_text()
    runs = {}
    ratio_errors(env, runs, check=True)
    figures = {f"flip_code{code}": runs[code]["flip"] for code in CODES}
    figures["ratio_error_pct"] = max(abs(runs[code]["flip"] - 1) for code in CODES) * 100

    # the check code's deck went on past its phases
    reference = runs[CHECK_CODE]
    figures["slope_mv_per_pct"] = reference["slope"] * 10
    figures["phase_shift_pct"] = reference["phase_shift"] * 100
    figures.update(hold_figures(reference["windows"], reference["slope"]))
    figures["latch_sigma_pct"] = latch_sigma(text) / abs(reference["slope"]) * 100
    figures["power_uw"] = reference["windows"].power * 1e6

    # mismatch on every device of the comparator
    # The seeds run at every corner, because slow, where the squarers' gain is lowest, is where
    # they cost the most ratio. The front seeds are read at lip - lin and the latch seeds give
    # the threshold there; the two come from different devices, so they are added as
    # distributions. Nominal devices get no threshold: it came out within 1 uV of zero at every
    # corner.
    latches, resolution = latch_thresholds(env)
    missing = [seed for seed in SEEDS if seed not in latches]
    if missing:
        raise BenchError(f"front seeds {missing} have no latch threshold")
    fronts = {}
    for seed in SEEDS:
        netlist = env.folder / f"mismatch{seed}.spice"
        netlist.write_text(mismatched_netlist(text, seed))
        run = code_run(dataclasses.replace(env, netlist=str(netlist)), SEED_CODE, reference["phase_shift"],
                       reference["slope"], name=f"mismatch{seed}", latch=latches[seed], opposite=True,
                       floor=VOTE_FLOOR + resolution)
        fronts[seed] = run["flip"]
        figures[f"flip_front_seed{seed}"] = run["flip"]
        figures[f"flip_seed{seed}"] = run["flip"] + latches[seed] / run["slope"]
    for seed in LATCH_SEEDS:
        figures[f"latch_threshold_seed{seed}_mv"] = latches[seed] * 1e3
    statistics = spread(fronts, latches, reference["slope"] * SEED_CODE / CHECK_CODE, SEEDS)
    figures["ratio_error_mean_pct"] = statistics["mean"] * 100
    figures["ratio_error_sigma_pct"] = statistics["sigma"] * 100
    figures["front_sigma_pct"] = statistics["front_sigma"] * 100
    figures["latch_seed_sigma_pct"] = statistics["latch_sigma"] * 100
    figures["ratio_error_mismatch_pct"] = statistics["bound"] * 100
    figures["ratio_error_whole_pct"] = max(statistics["bound"] * 100, figures["ratio_error_pct"])
    figures["latch_resolution_mv"] = resolution * 1e3
    figures["latch_resolution_pct"] = resolution / abs(reference["slope"]) * 100
    figures["mismatch_seeds"] = len(SEEDS)
    figures["latch_seeds"] = len(LATCH_SEEDS)
    bench.report(figures)


if __name__ == "__main__":
    bench.main_guard(main, "powcmp")
