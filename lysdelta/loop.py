"""Loop estimate from a clocked run of both integrators."""

import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lysdelta.measure import MeasureError, crossings, sample
from lysdelta.report import print_figures
from lysdelta.runs import env, ngspice, prepare
from lysdelta.spectrum import bitstream_sndr_db
from lysdelta.waves import read_wrdata

PERIOD = 40e-9
CYCLES = 136
SKIP_CYCLES = 8
INPUT_PERIODS = 7
SAMPLE_LEAD = 0.1e-9
MIN_ROWS = 40

ESTIMATE_CYCLES = 1 << 16
ESTIMATE_FREQUENCY = 20e3
ESTIMATE_AMPLITUDE = 0.5
RATE = 25e6

NAMES = ["out1", "out2", "g2", "d", "vin", "p1", "p1e", "p2e"]


@dataclass
class Stage:
    """One stage's update x[n] = (1 - leak) x[n-1] + gain_in u - gain_fb v[n] + gain_prev v[n-1] + offset, in volts."""
    gain_in: float
    gain_fb: float
    leak: float
    offset: float
    residual: float = 0.0
    gain_prev: float = 0.0


def fit_stage(state, state_before, drive, feedback, previous=None):
    """Fit a Stage to the states of successive cycles and their input and feedback.

    With previous (the feedback of the cycle before), gain_prev is fitted too, otherwise it is zero.
    """
    extra = [] if previous is None else [previous]
    columns = [np.asarray(x, dtype=float) for x in [state, state_before, drive, feedback] + extra]
    size = columns[0].size
    if size < MIN_ROWS or any(x.ndim != 1 or x.size != size for x in columns):
        raise MeasureError(f"fit needs {MIN_ROWS} or more rows of equal length, got "
                           f"{[x.size for x in columns]}")
    if not all(np.all(np.isfinite(x)) for x in columns):
        raise MeasureError("fit input holds a value that is not finite")
    state, state_before, drive, feedback = columns[:4]

    # solve for the increment
    basis = np.column_stack([drive, -feedback, -state_before, np.ones(size)] + columns[4:])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("fit input does not excite every term (constant input, feedback or state)")
    solution, *_ = np.linalg.lstsq(basis, state - state_before, rcond=None)
    residual = float(np.std(state - state_before - basis @ solution))
    return Stage(*map(float, solution[:4]), residual, *map(float, solution[4:]))


def run_loop(u, stage1, stage2, scale=0.3):
    """Run the two-stage loop on normalised input u and return the decisions (+-1).

    The stages are in volts and u, v and the states are in units of scale.
    """
    u = np.asarray(u, dtype=float)
    if not np.all(np.isfinite(u)):
        raise MeasureError("loop input holds a value that is not finite")
    offset1 = stage1.offset / scale
    offset2 = stage2.offset / scale
    x1 = x2 = 0.0
    v = 1.0
    decisions = np.empty(u.size)
    for n, level in enumerate(u):
        v_prev, v = v, (1.0 if x2 >= 0 else -1.0)
        x1 = ((1 - stage1.leak) * x1 + stage1.gain_in * level - stage1.gain_fb * v
              + stage1.gain_prev * v_prev + offset1)
        x2 = ((1 - stage2.leak) * x2 + stage2.gain_in * x1 - stage2.gain_fb * v
              + stage2.gain_prev * v_prev + offset2)
        if abs(x1) > 1e3 or abs(x2) > 1e3:
            raise MeasureError(f"loop diverged at cycle {n}")
        decisions[n] = v
    return decisions


def loop_sqnr_db(stage1, stage2, cycles=ESTIMATE_CYCLES, frequency=ESTIMATE_FREQUENCY,
                 amplitude=ESTIMATE_AMPLITUDE, rate=RATE):
    """SQNR of the difference equations for a tone on a whole number of periods."""
    periods = round(frequency / rate * cycles)
    u = amplitude * np.sin(2 * np.pi * periods * np.arange(cycles) / cycles)
    bits = run_loop(u, stage1, stage2)
    return bitstream_sndr_db(bits, rate, signal=periods * rate / cycles)[0]


IDEAL1 = Stage(0.25, 0.25, 0.0, 0.0)
IDEAL2 = Stage(0.25, 1 / 16, 0.0, 0.0)


# Bench


def cycle_samples(waves, supply, mid, half_scale):
    """Per cycle: stage 1's state, stage 2's state after it, the input, the decision and the quantizer's view."""
    half = supply / 2
    p1e_fall = crossings(*waves["p1e"], half, -1)
    p2e_fall = crossings(*waves["p2e"], half, -1)
    p1_fall = crossings(*waves["p1"], half, -1)

    # pair each P1 with the P2 after it and the P1 after that
    rows = []
    for t1 in p1e_fall:
        t2 = p2e_fall[p2e_fall > t1]
        t1_next = p1e_fall[p1e_fall > t1]
        t_vin = p1_fall[p1_fall > t1]
        if t2.size and t1_next.size and t_vin.size and t2[0] < t1_next[0]:
            rows.append((t1, t2[0], t1_next[0], t_vin[0]))
    if len(rows) < SKIP_CYCLES + MIN_ROWS + 2:
        raise MeasureError(f"only {len(rows)} whole clock cycles, {SKIP_CYCLES + MIN_ROWS + 2} needed")
    t1, t2, t1_next, t_vin = np.array(rows[SKIP_CYCLES:]).T

    at = lambda name, times: sample(*waves[name], times - SAMPLE_LEAD)
    out1_p1, out1_p2 = at("out1", t1), at("out1", t2)
    out2_p2, out2_p1_next = at("out2", t2), at("out2", t1_next)
    quantizer = at("out2", t1) - at("g2", t1)
    decision = at("d", t2) > half
    return {
        "x1": out1_p2 - out1_p1,
        "x2_next": out2_p1_next - out2_p2,
        "u": sample(*waves["vin"], t_vin) - mid,
        "v": np.where(decision, half_scale, -half_scale),
        "decision": decision,
        "quantizer": quantizer,
    }


def fit_loop(samples, previous=False):
    """Fit both stages from cycle_samples' result, with the previous decision's weight if asked."""
    x1, x2_next = samples["x1"], samples["x2_next"]
    u, v = samples["u"], samples["v"]
    before = v[:-1] if previous else None
    stage1 = fit_stage(x1[1:], x1[:-1], u[1:], v[1:], before)
    stage2 = fit_stage(x2_next[1:], x2_next[:-1], x1[1:], v[1:], before)
    return stage1, stage2


def static_sources(supply):
    """Supply, references behind their 50 ohm, and START held high, as deck lines."""
    return (f"vdd vdd 0 {supply}\nvss vss 0 0\nvrefp_src refp_src 0 {{vrefp}}\nrrefp refp_src refp 50\n"
            f"vrefn_src refn_src 0 {{vrefn}}\nrrefn refn_src refn 50\nvstart start 0 {supply}\n")


def deck_head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def search_code(header, netlist, workdir, supply):
    """Repeat the calibration's successive approximation on the replica at DC."""
    code, vddl = 0, None
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        deck = deck_head("lysdelta loop bench replica at one code", header, netlist)
        deck += f"vdd vdd 0 {supply}\nvss vss 0 0\nvren ren 0 {supply}\niref 0 iref {{iref}}\n"
        deck += "".join(f"vc{b} code{b} 0 {supply if trial >> b & 1 else 0}\n" for b in range(6))
        deck += "xrep vdd vss iref ren code5 code4 code3 code2 code1 code0 vrep vref replica\n"
        deck += (".control\nop\nlet diff = v(vrep) - v(vref)\nlet vl = v(xrep.vddl)\n"
                 "echo result $&diff $&vl\n.endc\n.end\n")
        found = re.search(r"^result (\S+) (\S+)", ngspice(deck, workdir, f"code{trial}.sp"), re.M)
        if not found:
            raise MeasureError(f"replica at code {trial} printed no operating point")
        diff, level = map(float, found.groups())
        if diff < 0:
            code = trial
            vddl = level
        print(f"code {trial}: VREP - VREF {diff * 1e3:+.2f} mV, VDDL {level:.4f} V", file=sys.stderr, flush=True)
    if vddl is None:
        raise MeasureError("the replica draws more than the reference at every code")
    return code, vddl


def inner_nodes(netlist, cell):
    """Node names inside a subcircuit of the netlist."""
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise MeasureError(f"{cell} is not in {netlist}")
    return {token.lower() for line in body.group(1).splitlines() if line[:1].isalpha()
            for token in line.split()[1:] if "=" not in token}


def transient_deck(header, netlist, supply, code, vddl, refn, mid, cycles, amplitude=0.5,
                   periods=INPUT_PERIODS, extra=()):
    """Deck of the clocked loop, with the tone's amplitude as a share of half of full scale and extra nodes to save."""
    initial = []
    for instance, cell in (("xi1", "integrator1"), ("xi2", "integrator2")):
        nodes = inner_nodes(netlist, cell)
        if "vddl" not in nodes:
            raise MeasureError(f"{cell} has no node VDDL to start at the replica's level")
        initial.append(f"v({instance}.vddl)={vddl}")
        if "z" in nodes:
            initial.append(f"v({instance}.z)={refn}")
    frequency = periods / (cycles * PERIOD)
    saved = " ".join(f"v({node})" for node in NAMES + list(extra))
    stop = cycles * PERIOD + 2e-9
    phases = "p1 p1b p1e p1eb p2 p2b p2e p2eb"
    high = ("p1b", "p1eb", "p2", "p2e", "cp1", "cp2b")
    phase_guess = " ".join(f"v({node})={supply if node in high else 0}"
                           for node in phases.split() + ["cp1", "cp1b", "cp2", "cp2b", "qclk"])
    deck = deck_head("lysdelta loop bench clocked integrators with the clock generator and quantizer",
                     header, netlist)
    deck += f"""
* supplies, references and start
{static_sources(supply)}
* header code held by sources in place of the search logic
{"".join(f"vcode{b} code{b} 0 {supply if code >> b & 1 else 0}{chr(10)}" for b in range(6))}
* column input behind 5 kohm and 1 pF
vin_src vin_src 0 sin({mid} {amplitude * (mid - refn)} {frequency:.6g} 0 0 0)
rvin vin_src vin 5k
cvin vin 0 1p

* clock with 0.2 ns edges behind 100 ohm
vclk_src clk_src 0 pulse(0 {supply} 1n 0.2n 0.2n {PERIOD / 2 - 0.2e-9:.4g} {PERIOD:.4g})
rclk clk_src clk 100

* calibration finished, so the clock generator runs the integrators and gates CCLK
vdone done 0 {supply}
vcen cen 0 0

xclk vdd vss clk done cen {phases} cp1 cp1b cp2 cp2b qclk cclk clockgen
xi1 vdd vss vin refp refn start code5 code4 code3 code2 code1 code0 {phases} cp1 cp1b d db out1 g1 integrator1
xi2 vdd vss out1 refp refn start code5 code4 code3 code2 code1 code0 {phases} cp2 cp2b d db out2 g2 integrator2
xq vdd vss out2 g2 qclk p1b d db comparator

.ic {" ".join(initial)}
* Guess the clock generator's state for CLK low, because its operating point fails at slow without it.
.nodeset {phase_guess}
* Skip the first Newton pass of the operating point, because it ran into NaN at slow.
.option noopiter

.control
save {saved}
* Hold the step to 0.5 ns, because with 1 ns the run stopped with a too-small timestep at fast or slow.
tran 0.1n {stop * 1e9:.1f}n 0 0.5n
wrdata loop.dat {saved}
.endc
.end
"""
    return deck


def figures(workdir, cycles):
    supply = float(env("SIGNOFF_VDD"))
    refp = float(env("SIGNOFF_VREFP"))
    refn = float(env("SIGNOFF_VREFN"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    mid = (refp + refn) / 2
    half_scale = (refp - refn) / 2
    prepare(workdir)

    # find the header code on the replica
    print(f"searching the header code at {env('SIGNOFF_CORNER')}", file=sys.stderr, flush=True)
    code, vddl = search_code(header, netlist, workdir, supply)

    # run both integrators in the closed loop
    print(f"code {code}, VDDL {vddl:.4f} V; running {cycles} clocked cycles", file=sys.stderr, flush=True)
    ngspice(transient_deck(header, netlist, supply, code, vddl, refn, mid, cycles), workdir, "loop.sp")
    samples = cycle_samples(read_wrdata(workdir / "loop.dat", NAMES), supply, mid, half_scale)

    # check that the quantizer followed stage 2
    agree = np.mean((samples["quantizer"][1:] > 0) == samples["decision"][1:])
    ones = np.mean(samples["decision"])
    print(f"{samples['x1'].size} cycles kept, decisions {ones:.3f} high, "
          f"{agree * 100:.1f}% of them follow OUT2 against G2", file=sys.stderr, flush=True)
    if not 0.2 < ones < 0.8:
        raise MeasureError(f"the loop is not tracking its input: {ones:.3f} of the decisions are high")

    # fit both stages, also with a weight on the decision of the cycle before
    stage1, stage2 = fit_loop(samples)
    stage1_prev, stage2_prev = fit_loop(samples, previous=True)
    for name, stage in (("stage 1", stage1), ("stage 2", stage2),
                        ("stage 1 with the previous decision", stage1_prev),
                        ("stage 2 with the previous decision", stage2_prev)):
        print(f"{name}: {stage}", file=sys.stderr, flush=True)
    if min(stage1.gain_in, stage2.gain_in, stage1_prev.gain_in, stage2_prev.gain_in) <= 0:
        raise MeasureError("a fitted input weight is not positive")

    # estimate the loop from the fitted difference equations
    sqnr = loop_sqnr_db(stage1, stage2)
    sqnr_prev = loop_sqnr_db(stage1_prev, stage2_prev)
    print("# sqnr_db is an estimate from the difference equations with the fitted coefficients, "
          "2^16 cycles at 20 kHz and -6 dBFS, sinc3 by 25, 0 to 100 kHz")
    print("# weights and leaks are per cycle and unitless, offsets are referred to each stage's input in mV")
    print("# the *_prev figures come from a second fit that also weighs the decision of the cycle before")
    return {
        "sqnr_db": sqnr,
        "a_in1": stage1.gain_in,
        "a_fb1": stage1.gain_fb,
        "leak1_pct": stage1.leak * 100,
        "offset1_mv": stage1.offset / stage1.gain_in * 1e3,
        "a_in2": stage2.gain_in,
        "b2": stage2.gain_fb,
        "leak2_pct": stage2.leak * 100,
        "offset2_mv": stage2.offset / stage2.gain_in * 1e3,
        "fit1_residual_mv": stage1.residual * 1e3,
        "fit2_residual_mv": stage2.residual * 1e3,
        "sqnr_prev_db": sqnr_prev,
        "a_in1_prev": stage1_prev.gain_in,
        "a_fb1_prev": stage1_prev.gain_fb,
        "a_prev1": stage1_prev.gain_prev,
        "leak1_prev_pct": stage1_prev.leak * 100,
        "a_prev2": stage2_prev.gain_prev,
        "leak2_prev_pct": stage2_prev.leak * 100,
        "fit1_prev_residual_mv": stage1_prev.residual * 1e3,
        "fit2_prev_residual_mv": stage2_prev.residual * 1e3,
        "code": code,
        "vddl": vddl,
    }


def main():
    status = print_figures("loop", lambda: figures(Path(env("SIGNOFF_DIR")), CYCLES))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {(usage.ru_utime + usage.ru_stime) / 60:.2f} min", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
