"""Real-number model of the modulator and its SNDR estimate."""

import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lysdelta import loop
from lysdelta.loop import cycle_samples, deck_head, inner_nodes, static_sources, transient_deck
from lysdelta.measure import MeasureError
from lysdelta.report import print_figures
from lysdelta.runs import env, ngspice, prepare
from lysdelta.spectrum import BAND, bitstream_harmonic_dbc, bitstream_sndr_db
from lysdelta.waves import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/lysdelta_model.sv", ROOT / "rtl/lysdelta_cal.sv"]
RATE = 25e6
CODES = 64
GRID = 7
FIT_PASSES = 30
TRIP_CODES = 2

STEP_CYCLES = 160
STEP_AMPLITUDE = 0.8
STEP_PERIODS = 2
EXTRA = {"g1": "g1", "vddl1": "xi1.vddl", "vddl2": "xi2.vddl"}

NOISE_START = 1e3
NOISE_STOP = 1e11
NOISE_NODES = ("input", "x", "g")

MODEL_CYCLES = 1 << 16
TONE_FREQUENCY = 20e3
TONE_AMPLITUDE = 0.5
LIMIT = 1000.0

GLOBAL_NAMES = ["half_scale", "quantizer_threshold"]
STAGE_NAMES = ["a_in", "a_fb", "a_prev", "leak_other", "gain", "charge_factor", "offset", "output_square",
               "output_odd", "trip_supply",
               "supply_recovery", "supply_rise", "supply_fall", "supply_integrate", "supply_autozero",
               "supply_start", "noise_input", "noise_x", "noise_g", "table_span", "table_step"]
RUN_NAMES = ["input_dc", "input_amplitude", "input_periods", "record_cycles", "cycles", "seed"]


@dataclass
class Parameters:
    """The model's parameters: named values, VREP - VREF per code, and each stage's step table."""
    values: dict
    replica: np.ndarray
    tables: dict = field(default_factory=dict)

    def names(self):
        return GLOBAL_NAMES + [f"{name}{stage}" for stage in (1, 2) for name in STAGE_NAMES]

    def check(self):
        missing = [name for name in self.names() if name not in self.values]
        if missing:
            raise MeasureError(f"model parameters lack {', '.join(missing)}")
        if not all(math.isfinite(value) for value in self.values.values()):
            raise MeasureError("a model parameter is not finite")
        replica = np.asarray(self.replica, dtype=float)
        if replica.shape != (CODES,) or not np.all(np.isfinite(replica)):
            raise MeasureError(f"the replica table must hold {CODES} finite values")
        for stage in (1, 2):
            table = np.asarray(self.tables.get(stage, np.zeros((GRID, GRID))), dtype=float)
            if table.shape != (GRID, GRID) or not np.all(np.isfinite(table)):
                raise MeasureError(f"stage {stage}'s step table must hold {GRID} x {GRID} finite values")
            if not (self.values[f"table_span{stage}"] > 0 and self.values[f"table_step{stage}"] > 0):
                raise MeasureError(f"stage {stage}'s table spans must be positive")


@dataclass
class Supply:
    """A local supply as one pole, sampled at the end of every phase."""
    recovery: float
    integrate: float
    autozero: float
    rise: float
    fall: float
    residual: float


@dataclass
class ModelRun:
    decisions: np.ndarray
    done_cycle: int
    code: int


def ideal_parameters(half_scale=0.3, code=20):
    """The plan's loop with no leak, noise, supply or step error, and a replica that lands on code."""
    values = {"half_scale": half_scale, "quantizer_threshold": 0.0}
    for stage, (gain_in, gain_fb) in ((1, (0.25, 0.25)), (2, (0.25, 1 / 16))):
        values.update({f"{name}{stage}": 0.0 for name in STAGE_NAMES})
        values.update({f"a_in{stage}": gain_in, f"a_fb{stage}": gain_fb, f"gain{stage}": 1e12,
                       f"charge_factor{stage}": 1 + gain_in, f"table_span{stage}": half_scale,
                       f"table_step{stage}": half_scale})
    replica = (np.arange(CODES) - code - 0.5) * 1e-3
    return Parameters(values, replica, {})


# Block-run measurements


def fit_supply(levels, steps, integrating):
    """Fit level[k] - level[k-1] = -r level[k-1] + c (per phase) + rise max(step, 0) + fall min(step, 0).

    levels holds the supply at the end of each phase, steps the output's move in the phase that
    ends there, and integrating whether that phase is the stage's integrate phase.
    """
    levels, steps = np.asarray(levels, dtype=float), np.asarray(steps, dtype=float)
    integrating = np.asarray(integrating, dtype=bool)
    if levels.ndim != 1 or levels.size < loop.MIN_ROWS or steps.shape != levels.shape \
            or integrating.shape != levels.shape:
        raise MeasureError(f"supply fit needs {loop.MIN_ROWS} or more phases of equal length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(steps))):
        raise MeasureError("supply fit input holds a value that is not finite")
    basis = np.column_stack([-levels[:-1], integrating[1:], ~integrating[1:],
                             np.maximum(steps[1:], 0), np.minimum(steps[1:], 0)]).astype(float)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("supply fit input does not excite every term")
    change = np.diff(levels)
    solution, *_ = np.linalg.lstsq(basis, change, rcond=None)
    residual = float(np.std(change - basis @ solution))
    return Supply(*map(float, solution), residual)


def quantizer_threshold(state, decisions):
    """Level of stage 2's state at which the decisions that follow it change, in volts."""
    state, decisions = np.asarray(state, dtype=float), np.asarray(decisions, dtype=bool)
    if state.ndim != 1 or state.shape != decisions.shape or state.size < loop.MIN_ROWS:
        raise MeasureError("the quantizer needs equal records of states and decisions")
    if decisions.all() or not decisions.any():
        raise MeasureError("the decisions never change, so the quantizer's threshold is unknown")

    # take the threshold with the fewest disagreements, midway between neighbouring states
    ordered = np.sort(state)
    candidates = np.concatenate([[ordered[0] - 1e-3], (ordered[1:] + ordered[:-1]) / 2, [ordered[-1] + 1e-3]])
    errors = np.array([np.sum((state > level) != decisions) for level in candidates])
    best = np.flatnonzero(errors == errors.min())
    return float(np.mean(candidates[best]))


def cell_index(values, span, grid=GRID):
    """Fractional grid positions of values on a grid of grid points from -span to +span."""
    return np.clip((np.asarray(values, dtype=float) + span) / (2 * span) * (grid - 1), 0, grid - 1)


def surface_terms(previous, step):
    """Terms of the large-signal surface: curvature in x[n-1] and in the step, their product, and the
    odd square that tells rising steps from falling ones."""
    return np.column_stack([np.ones_like(previous), previous ** 2, step ** 2, previous * step, step * np.abs(step)])


def step_table(previous, linear, residual, span, step_span, grid=GRID):
    """Tabulate the residual over x[n-1] and the linear fit's step x[n] - x[n-1].

    The grid runs from -span to +span in x[n-1] and from -step_span to +step_span in the step, so
    that its cells follow the band near x[n] = x[n-1] where the loop's states lie. A cell holds the
    least-squares surface of surface_terms at its centre, because a few hundred cycles leave too few
    samples in a cell for a mean of its own.
    """
    previous, linear, residual = (np.asarray(x, dtype=float) for x in (previous, linear, residual))
    if not previous.shape == linear.shape == residual.shape or previous.ndim != 1 or previous.size < loop.MIN_ROWS:
        raise MeasureError(f"a step table needs {loop.MIN_ROWS} or more equal rows")
    if not (np.all(np.isfinite(previous)) and np.all(np.isfinite(linear)) and np.all(np.isfinite(residual))):
        raise MeasureError("step table input holds a value that is not finite")
    if not (span > 0 and step_span > 0):
        raise MeasureError("a step table needs positive spans")
    step = linear - previous
    basis = surface_terms(previous / span, step / step_span)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("the step table's input does not excite every term of its surface")
    solution, *_ = np.linalg.lstsq(basis, residual, rcond=None)
    rows, columns = np.meshgrid(np.linspace(-1, 1, grid), np.linspace(-1, 1, grid), indexing="ij")
    table = (surface_terms(rows.ravel(), columns.ravel()) @ solution).reshape(grid, grid)

    # Hold a cell with no sample within one pitch at the nearest cell that has one, so that the
    # surface is not carried into corners the run never reached.
    near = np.zeros((grid, grid), dtype=bool)
    row_index, column_index = cell_index(previous, span, grid), cell_index(step, step_span, grid)
    for i in range(grid):
        for j in range(grid):
            near[i, j] = np.any((row_index - i) ** 2 + (column_index - j) ** 2 <= 1.0)
    if not near.any():
        raise MeasureError("no cell of the step table holds a sample")
    cells = np.argwhere(near)
    for i, j in np.argwhere(~near):
        nearest = cells[np.argmin((cells[:, 0] - i) ** 2 + (cells[:, 1] - j) ** 2)]
        table[i, j] = table[nearest[0], nearest[1]]
    return table


def interpolate(table, span, step_span, previous, linear):
    """Bilinear value of a step table, held at its edges, as the model reads it."""
    grid = table.shape[0]
    previous, linear = np.asarray(previous, dtype=float), np.asarray(linear, dtype=float)
    rows, columns = cell_index(previous, span, grid), cell_index(linear - previous, step_span, grid)
    i, j = np.minimum(rows.astype(int), grid - 2), np.minimum(columns.astype(int), grid - 2)
    s, t = rows - i, columns - j
    return ((1 - s) * (1 - t) * table[i, j] + s * (1 - t) * table[i + 1, j]
            + (1 - s) * t * table[i, j + 1] + s * t * table[i + 1, j + 1])


def carry(shown, square, odd, passes=20):
    """The carried state q whose output q + square q^2 + odd q abs(q) is shown."""
    carried = np.array(shown, dtype=float)
    for _ in range(passes):
        carried = shown - square * carried ** 2 - odd * carried * np.abs(carried)
    return carried


def stage_parameters(state, before, drive, feedback, previous, gate_step, supply_step, trip, stage):
    """Fit one stage with the supply's part taken out, and tabulate what the linear fit leaves.

    previous is the decision of the cycle before, gate_step G's move over the integrate phase,
    supply_step VDDL's move over it, and trip the trip point's slope against VDDL.
    """
    state, before, drive, feedback, previous, gate_step, supply_step = (
        np.asarray(x, dtype=float) for x in (state, before, drive, feedback, previous, gate_step, supply_step))

    # gain from G's end-of-phase error without the trip point's move
    error = gate_step - trip * supply_step
    if not (error.shape == state.shape and np.all(np.isfinite(error))) or np.ptp(state) <= 0:
        raise MeasureError(f"stage {stage}'s gate record does not match its states")
    slope = np.polyfit(state, error, 1)[0]
    if not slope < 0:
        raise MeasureError(f"stage {stage}'s gate does not move against its output (slope {slope:.3g})")
    gain = -1 / slope

    # Fit the state without the supply's trip-point error, whose charge factor 1 + C1/C2 rests on the
    # input weight. The output at the end of the integrate phase is the carried state q plus a
    # static error g(q) = square q^2 + odd q abs(q) that the next cycle does not carry, so g comes
    # from g(x[n]) - (1 - p) g(x[n-1]) in what the linear fit leaves. Repeat until both hold still.
    square = odd = 0.0
    linear_fit = loop.fit_stage(state, before, drive, feedback, previous)
    carried, carried_before = state, before
    for _ in range(FIT_PASSES):
        charge_factor = 1 + linear_fit.gain_in
        corrected = state - charge_factor * trip * supply_step
        carried, carried_before = carry(corrected, square, odd), carry(before, square, odd)
        linear_fit = loop.fit_stage(carried, carried_before, drive, feedback, previous)
        linear = ((1 - linear_fit.leak) * carried_before + linear_fit.gain_in * drive
                  - linear_fit.gain_fb * feedback + linear_fit.gain_prev * previous + linear_fit.offset)
        keep = 1 - linear_fit.leak
        basis = np.column_stack([carried ** 2 - keep * carried_before ** 2,
                                 carried * np.abs(carried) - keep * carried_before * np.abs(carried_before)])
        step_square, step_odd = np.linalg.lstsq(basis, carried - linear, rcond=None)[0]
        square, odd = square + step_square, odd + step_odd
    carried, carried_before = carry(corrected, square, odd), carry(before, square, odd)
    linear = ((1 - linear_fit.leak) * carried_before + linear_fit.gain_in * drive - linear_fit.gain_fb * feedback
              + linear_fit.gain_prev * previous + linear_fit.offset)
    residual = carried - linear
    before = carried_before
    span = 1.05 * np.abs(before).max()
    step_span = 1.05 * np.abs(linear - before).max()
    values = {
        f"a_in{stage}": linear_fit.gain_in,
        f"a_fb{stage}": linear_fit.gain_fb,
        f"a_prev{stage}": linear_fit.gain_prev,
        f"leak_other{stage}": linear_fit.leak - charge_factor / gain,
        f"gain{stage}": gain,
        f"charge_factor{stage}": charge_factor,
        f"offset{stage}": linear_fit.offset,
        f"output_square{stage}": float(square),
        f"output_odd{stage}": float(odd),
        f"trip_supply{stage}": trip,
        f"table_span{stage}": span,
        f"table_step{stage}": step_span,
    }
    return values, step_table(before, linear, residual, span, step_span), float(np.std(residual))


def replica_deck(header, netlist, supply):
    """One deck that finds VREP - VREF and the replica's VDDL at every code."""
    deck = deck_head("lysdelta model replica at every code", header, netlist)
    deck += f"vdd vdd 0 {supply}\nvss vss 0 0\nvren ren 0 {supply}\niref 0 iref {{iref}}\n"
    deck += "".join(f"vc{bit} code{bit} 0 0\n" for bit in range(6))
    deck += "xrep vdd vss iref ren code5 code4 code3 code2 code1 code0 vrep vref replica\n.control\n"
    for code in range(CODES):
        deck += "".join(f"alter vc{bit} dc = {supply if code >> bit & 1 else 0}\n" for bit in range(6))
        deck += (f"op\nlet diff = v(vrep) - v(vref)\nlet vl = v(xrep.vddl)\n"
                 f"echo replica {code} $&diff $&vl\n")
    return deck + ".endc\n.end\n"


def parse_replica(text):
    """VREP - VREF and VDDL per code from the replica deck's output."""
    found = {}
    for code, diff, level in re.findall(r"^replica (\d+) (\S+) (\S+)", text, re.M):
        try:
            found[int(code)] = (float(diff), float(level))
        except ValueError:
            raise MeasureError(f"replica at code {code} printed {diff} {level}") from None
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise MeasureError(f"the replica deck printed no operating point for codes {missing[:8]}")
    table = np.array([found[code] for code in range(CODES)])
    if not np.all(np.isfinite(table)):
        raise MeasureError("the replica deck printed a value that is not finite")
    return table[:, 0], table[:, 1]


def search(replica):
    """The calibration's successive approximation on a table of VREP - VREF."""
    code = 0
    for bit in range(5, -1, -1):
        if replica[code | 1 << bit] <= 0:
            code |= 1 << bit
    return code


def noise_control(outputs, source):
    """Control lines that print the integrated noise of each output against a source with ac 1."""
    lines = ["op"]
    for name, node in outputs.items():
        lines += [f"noise {node} {source} dec 10 {NOISE_START:g} {NOISE_STOP:g}", f"echo noise {name} $&onoise_total"]
    return "\n".join(lines) + "\n"


def parse_noise(text, names):
    """rms volts per output from noise_control's lines."""
    found = {}
    for name, value in re.findall(r"^noise (\S+) (\S*)", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"noise of {name} printed {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no noise figure for {', '.join(missing)}")
    if not all(math.isfinite(found[name]) and found[name] >= 0 for name in names):
        raise MeasureError("a noise figure is not a finite level")
    return {name: found[name] for name in names}


def held_deck(header, netlist, supply, code, mid, stage, control, title):
    """A stage held in its sampling phase, where C1, X and G are frozen and G sits at the trip point."""
    high = {1: ("p1", "p1e", "p2b", "p2eb"), 2: ("p2", "p2e", "p1b", "p1eb")}[stage]
    phases = "p1 p1b p1e p1eb p2 p2b p2e p2eb".split()
    cell = f"integrator{stage}"
    deck = deck_head(f"lysdelta model {title} of stage {stage}", header, netlist)
    deck += f"""
{static_sources(supply)}
* Stage 2's input stands behind the column's 5 kohm in place of stage 1's output.
vin_src vin_src 0 dc {mid} ac 1
rvin vin_src vin 5k
cvin vin 0 1p
vcp cp 0 0
vcpb cpb 0 {supply}
vd d 0 0
vdb db 0 {supply}
{"".join(f"vcode{b} code{b} 0 {supply if code >> b & 1 else 0}{chr(10)}" for b in range(6))}
{"".join(f"v{name} {name} 0 {supply if name in high else 0}{chr(10)}" for name in phases)}
xi vdd vss vin refp refn start code5 code4 code3 code2 code1 code0 {" ".join(phases)} cp cpb d db out g {cell}
.control
"""
    return deck + control + ".endc\n.end\n"


def noise_deck(header, netlist, supply, code, mid, stage, node):
    """.noise of one frozen node of a stage held in its sampling phase."""
    # G is a port, and stage 2's C1 top plate is its input port, so both are named at the top.
    top = "xi.ct" if stage == 1 else "vin"
    outputs = {"input": f"v({top},xi.cb)", "x": "v(xi.x)", "g": "v(g)"}
    return held_deck(header, netlist, supply, code, mid, stage, noise_control({node: outputs[node]}, "vin_src"),
                     "sampled noise")


def trip_deck(header, netlist, supply, code, mid, stage):
    """The trip point against the local supply, from the codes about the search's."""
    control = ""
    for trial in trip_codes(code):
        control += "".join(f"alter vcode{b} dc = {supply if trial >> b & 1 else 0}\n" for b in range(6))
        control += f"op\nlet vl = v(xi.vddl)\necho trip {trial} $&v(out) $&vl\n"
    return held_deck(header, netlist, supply, code, mid, stage, control, "trip point")


def trip_codes(code):
    return [trial for trial in range(code - TRIP_CODES, code + TRIP_CODES + 1) if 0 <= trial < CODES]


def trip_sensitivity(text, code):
    """Slope of the trip point against VDDL from trip_deck's lines."""
    found = {int(trial): (float(trip), float(level))
             for trial, trip, level in re.findall(r"^trip (\d+) (\S+) (\S+)", text, re.M)
             if re.fullmatch(r"[-+.0-9eE]+", trip + level)}
    missing = [trial for trial in trip_codes(code) if trial not in found]
    if missing:
        raise MeasureError(f"no trip point at codes {missing}")
    trip, level = np.array([found[trial] for trial in trip_codes(code)]).T
    if np.ptp(level) < 1e-3:
        raise MeasureError("the local supply does not move with the code")
    return float(np.polyfit(level, trip, 1)[0])


def clocked_parameters(waves, supply, mid, half_scale, trips):
    """Both stages, both local supplies and the quantizer from one clocked run."""
    samples = cycle_samples(waves, supply, mid, half_scale)

    # end-of-phase gate errors and supply levels, through the same sampling
    def through(**names):
        substituted = dict(waves)
        substituted.update({key: waves[name] if name else (waves["g2"][0], 0 * waves["g2"][1])
                            for key, name in names.items()})
        return cycle_samples(substituted, supply, mid, half_scale)

    gate = through(out1="g1", out2="g2")
    steps = through(out1="vddl1", out2="vddl2")
    level1 = through(out2="vddl1", g2=None)["quantizer"]
    level2 = through(out2="vddl2", g2=None)["quantizer"]

    # stage 1 from x1, stage 2 from the x2 after it
    x1, x2, u, v = samples["x1"], samples["x2_next"], samples["u"], samples["v"]
    values = {"half_scale": half_scale}
    tables, residuals = {}, {}
    stage1 = stage_parameters(x1[2:], x1[1:-1], u[2:], v[2:], v[1:-1], gate["x1"][2:], steps["x1"][2:],
                              trips[1], 1)
    stage2 = stage_parameters(x2[2:], x2[1:-1], x1[2:], v[2:], v[1:-1], gate["x2_next"][2:],
                              steps["x2_next"][2:], trips[2], 2)
    for stage, (found, table, residual) in ((1, stage1), (2, stage2)):
        values.update(found)
        tables[stage], residuals[stage] = table, residual

    # Stage 1's supply ends P1 at level1 and P2 at level1 + its step; stage 2's ends P2 at the
    # next P1's level less its own step.
    phases1 = np.ravel(np.column_stack([level1, level1 + steps["x1"]]))
    moves1 = np.ravel(np.column_stack([-np.roll(x1, 1), x1]))
    ends2 = level2[1:] - steps["x2_next"][:-1]
    phases2 = np.ravel(np.column_stack([ends2, level2[1:]]))
    moves2 = np.ravel(np.column_stack([-np.roll(x2, 1)[:-1], x2[:-1]]))
    for stage, levels, moves in ((1, phases1[2:], moves1[2:]), (2, phases2[2:], moves2[2:])):
        integrating = np.arange(levels.size) % 2 == 1
        fitted = fit_supply(levels, moves, integrating)
        values.update({f"supply_recovery{stage}": fitted.recovery, f"supply_rise{stage}": fitted.rise,
                       f"supply_fall{stage}": fitted.fall, f"supply_integrate{stage}": fitted.integrate,
                       f"supply_autozero{stage}": fitted.autozero, f"supply_start{stage}": float(np.mean(levels))})
        residuals[f"supply{stage}"] = fitted.residual

    # the decision that follows each stage 2 state
    values["quantizer_threshold"] = quantizer_threshold(x2[:-1], samples["decision"][1:])
    return values, tables, residuals, samples


def write_parameters(parameters, path, run=None):
    """Write the model's parameter file: 'name value' lines, the replica and the step tables."""
    parameters.check()
    unknown = sorted(set(parameters.values) - set(parameters.names()))
    if unknown:
        raise MeasureError(f"unknown model parameters {', '.join(unknown)}")
    lines = ["# lysdelta model parameters, written by lysdelta.model", "# volts, per clock cycle"]
    lines += [f"{name} {parameters.values[name]:.9g}" for name in parameters.names()]
    for name, value in (run or {}).items():
        lines.append(f"{name} {value:.9g}")
    lines += [f"replica {code} {value:.9g}" for code, value in enumerate(parameters.replica)]
    for stage in (1, 2):
        table = np.asarray(parameters.tables.get(stage, np.zeros((GRID, GRID))))
        lines += [f"step {stage} {i} {j} {table[i, j]:.9g}" for i in range(GRID) for j in range(GRID)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file written by write_parameters, without its run settings."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    values, replica, tables = {}, np.full(CODES, np.nan), {1: np.full((GRID, GRID), np.nan), 2: np.full((GRID, GRID), np.nan)}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "replica" and len(fields) == 3:
                replica[int(fields[1])] = float(fields[2])
            elif fields[0] == "step" and len(fields) == 5:
                tables[int(fields[1])][int(fields[2]), int(fields[3])] = float(fields[4])
            elif len(fields) == 2:
                values[fields[0]] = float(fields[1])
            else:
                raise ValueError
        except (ValueError, IndexError, KeyError):
            raise MeasureError(f"{path}:{number}: not a parameter line") from None
    for name in RUN_NAMES:
        values.pop(name, None)
    parameters = Parameters(values, replica, tables)
    parameters.check()
    return parameters


def block_parameters(workdir):
    """Run the corner's block runs in workdir and return the model's parameters, written to model.par."""
    workdir = Path(workdir)
    supply = float(env("SIGNOFF_VDD"))
    refp, refn = float(env("SIGNOFF_VREFP")), float(env("SIGNOFF_VREFN"))
    if not math.isclose(float(env("SIGNOFF_FCLK")), RATE, rel_tol=1e-6):
        raise MeasureError(f"the model runs at {RATE:g} Hz, not at SIGNOFF_FCLK {env('SIGNOFF_FCLK')}")
    env("SIGNOFF_IREF")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    mid, half_scale = (refp + refn) / 2, (refp - refn) / 2
    prepare(workdir)
    for cell, nodes in (("integrator1", {"ct", "cb", "x", "vddl"}), ("integrator2", {"cb", "x", "vddl"})):
        absent = nodes - inner_nodes(netlist, cell)
        if absent:
            raise MeasureError(f"{cell} has no node {', '.join(sorted(absent))}")

    # replica at every code, and the search on it
    say(f"replica at {CODES} codes at {env('SIGNOFF_CORNER')}")
    replica, vddl = parse_replica(ngspice(replica_deck(header, netlist, supply), workdir, "replica.sp"))
    code = search(replica)
    say(f"search lands on code {code}, VDDL {vddl[code]:.4f} V")

    # sampled noise of each stage
    noise = {}
    # One node a deck, because a third noise analysis in one run stopped ngspice with an internal error.
    for stage in (1, 2):
        for node in NOISE_NODES:
            text = ngspice(noise_deck(header, netlist, supply, code, mid, stage, node), workdir,
                           f"noise{stage}_{node}.sp")
            noise[f"noise_{node}{stage}"] = parse_noise(text, [node])[node]
    say("sampled noise per sample (uV rms): " + ", ".join(f"{k} {v * 1e6:.1f}" for k, v in noise.items()))

    # trip point against the local supply
    trips = {}
    for stage in (1, 2):
        text = ngspice(trip_deck(header, netlist, supply, code, mid, stage), workdir, f"trip{stage}.sp")
        trips[stage] = trip_sensitivity(text, code)
    say(f"trip point against VDDL: {trips[1]:.3f} and {trips[2]:.3f} V/V")

    # clocked run of both stages with a large tone
    say(f"running {STEP_CYCLES} clocked cycles at {STEP_AMPLITUDE} of full scale")
    deck = transient_deck(header, netlist, supply, code, vddl[code], refn, mid, STEP_CYCLES,
                          amplitude=STEP_AMPLITUDE, periods=STEP_PERIODS, extra=EXTRA.values())
    ngspice(deck, workdir, "steps.sp")
    waves = read_wrdata(workdir / "loop.dat", loop.NAMES + list(EXTRA))
    values, tables, residuals, samples = clocked_parameters(waves, supply, mid, half_scale, trips)
    values.update(noise)
    say(f"{samples['x1'].size} cycles kept; x1 from {samples['x1'].min() * 1e3:.0f} to "
        f"{samples['x1'].max() * 1e3:.0f} mV, x2 from {samples['x2_next'].min() * 1e3:.0f} to "
        f"{samples['x2_next'].max() * 1e3:.0f} mV; residuals (mV) " +
        ", ".join(f"{k} {v * 1e3:.2f}" for k, v in residuals.items()))

    parameters = Parameters(values, replica, tables)
    write_parameters(parameters, workdir / "model.par")
    return parameters


# Model runs


def compile_model(workdir):
    target = Path(workdir) / "lysdelta_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "lysdelta_model", "-o", str(target)]
                            + [str(source) for source in SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed on the model: {result.stderr.strip()}")
    return target


def run_model(parameters, workdir, fraction=None, tone=None, cycles=MODEL_CYCLES, seed=1, name="model",
              record=None):
    """Run the search from START, then the loop for cycles, and return the decisions after DONE.

    The input is a DC level at fraction of full scale, or tone = (frequency, amplitude as a share of
    half of full scale) on a whole number of periods in a record of record cycles (default: cycles).
    """
    if (fraction is None) == (tone is None):
        raise MeasureError("give the model either a fraction of full scale or a tone")
    if not (isinstance(cycles, int) and cycles > 0):
        raise MeasureError(f"cycles must be a positive count, not {cycles!r}")
    workdir = Path(workdir)
    half_scale = parameters.values["half_scale"]
    if fraction is not None:
        if not 0 <= fraction <= 1:
            raise MeasureError(f"fraction {fraction} is outside full scale")
        run = {"input_dc": (2 * fraction - 1) * half_scale, "input_amplitude": 0.0, "input_periods": 0}
    else:
        frequency, amplitude = tone
        record = cycles if record is None else record
        if not (isinstance(record, int) and record > 0):
            raise MeasureError(f"record must be a positive count, not {record!r}")
        periods = round(frequency / RATE * record)
        if periods < 1:
            raise MeasureError(f"a {frequency:g} Hz tone has no whole period in {record} cycles")
        run = {"input_dc": 0.0, "input_amplitude": amplitude * half_scale, "input_periods": periods}
    run.update({"record_cycles": cycles if record is None else record, "cycles": cycles, "seed": seed})
    path = workdir / f"{name}.par"
    bits = workdir / f"{name}.bits"
    write_parameters(parameters, path, run)
    bits.unlink(missing_ok=True)

    # run the model
    result = subprocess.run(["vvp", "-n", str(compile_model(workdir)), f"+parameters={path}", f"+bits={bits}"],
                            capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    found = re.search(r"^model: code (\d+), DONE after (\d+) cycles", result.stdout, re.M)
    if result.returncode != 0 or not found or re.search(r"FATAL|ERROR", result.stdout + result.stderr):
        raise MeasureError(f"the model failed, see {name}.log")
    decisions = read_bits(bits)
    if decisions.size != cycles:
        raise MeasureError(f"the model wrote {decisions.size} decisions, {cycles} asked")
    return ModelRun(decisions, int(found.group(2)), int(found.group(1)))


def read_bits(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no bitstream")
    text = path.read_text().split()
    if any(bit not in ("0", "1") for bit in text):
        raise MeasureError(f"{path}: a decision is not 0 or 1")
    return np.array([int(bit) for bit in text])


def window_density(run, opening, length=200):
    """Mean density over length cycles that start opening cycles after DONE."""
    if not (0 <= opening and opening + length <= run.decisions.size):
        raise MeasureError(f"window {opening} to {opening + length} is outside the {run.decisions.size} decisions")
    return float(np.mean(run.decisions[opening:opening + length]))


def tone_sndr_db(parameters, workdir, name, cycles=MODEL_CYCLES, seed=1):
    run = run_model(parameters, workdir, tone=(TONE_FREQUENCY, TONE_AMPLITUDE), cycles=cycles, seed=seed, name=name)
    periods = round(TONE_FREQUENCY / RATE * cycles)
    return bitstream_sndr_db(run.decisions, RATE, signal=periods * RATE / cycles)[0], run


def without(parameters, tables=False, noise=False):
    values = dict(parameters.values)
    if noise:
        values.update({f"noise_{node}{stage}": 0.0 for node in NOISE_NODES for stage in (1, 2)})
    return Parameters(values, parameters.replica, {} if tables else parameters.tables)


def say(text):
    print(text, file=sys.stderr, flush=True)


def figures(workdir):
    parameters = block_parameters(workdir)
    values = parameters.values

    # model with everything, then without the step tables and without noise
    sndr, run = tone_sndr_db(parameters, workdir, "model")
    say(f"model: code {run.code}, DONE after {run.done_cycle} cycles, {run.decisions.mean():.4f} high")
    sndr_linear, _ = tone_sndr_db(without(parameters, tables=True), workdir, "model_linear")
    sndr_quiet, _ = tone_sndr_db(without(parameters, noise=True), workdir, "model_quiet")

    # noise referred to the input, once per sample and in band
    oversampling = RATE / (2 * BAND)
    result = {"sndr_db": sndr, "sndr_linear_db": sndr_linear, "sndr_noiseless_db": sndr_quiet,
              "code": run.code, "done_cycles": run.done_cycle}
    periods = round(TONE_FREQUENCY / RATE * MODEL_CYCLES)
    for order in (2, 3):
        result[f"hd{order}_dbc"] = bitstream_harmonic_dbc(run.decisions, RATE, periods * RATE / MODEL_CYCLES, order)
    total = 0.0
    for node, label in zip(NOISE_NODES, ("c1", "x", "g")):
        # C1 is sampled twice a cycle, in the sampling phase and again by the transfer.
        count = 2 if node == "input" else 1
        level = values[f"noise_{node}1"]
        total += count * level ** 2
        result[f"noise_{label}_sample_uv"] = level * 1e6
        result[f"noise_{label}_band_uv"] = level * math.sqrt(count / oversampling) * 1e6
    result["noise_band_uv"] = math.sqrt(total / oversampling) * 1e6
    result["noise2_sample_uv"] = math.sqrt(sum(values[f"noise_{node}2"] ** 2 for node in NOISE_NODES)) * 1e6
    for stage in (1, 2):
        result[f"a_in{stage}"] = values[f"a_in{stage}"]
        result[f"a_fb{stage}"] = values[f"a_fb{stage}"]
        result[f"a_prev{stage}"] = values[f"a_prev{stage}"]
        result[f"leak{stage}_pct"] = (values[f"charge_factor{stage}"] / values[f"gain{stage}"]
                                      + values[f"leak_other{stage}"]) * 100
        result[f"gain{stage}_db"] = 20 * math.log10(values[f"gain{stage}"])
        result[f"offset{stage}_mv"] = values[f"offset{stage}"] / values[f"a_in{stage}"] * 1e3
        result[f"output_square{stage}_per_v"] = values[f"output_square{stage}"]
        result[f"output_odd{stage}_per_v"] = values[f"output_odd{stage}"]
        result[f"trip_supply{stage}"] = values[f"trip_supply{stage}"]
        result[f"supply_recovery{stage}"] = values[f"supply_recovery{stage}"]
        result[f"supply_rise{stage}_mv_per_v"] = values[f"supply_rise{stage}"] * 1e3
        result[f"supply_fall{stage}_mv_per_v"] = values[f"supply_fall{stage}"] * 1e3
        table = parameters.tables[stage]
        result[f"table{stage}_peak_mv"] = float(np.abs(table).max()) * 1e3
    result["quantizer_threshold_mv"] = values["quantizer_threshold"] * 1e3
    print("# sndr_db is an estimate from the real-number model, 2^16 cycles at 20 kHz and -6 dBFS, "
          "sinc3 by 25, 0 to 100 kHz, with each stage's fit, step table, local supply and sampled noise "
          "taken from this corner's block runs")
    print("# hd2_dbc and hd3_dbc are the model's harmonics at the same tone; "
          "sndr_linear_db leaves the step tables out and sndr_noiseless_db the noise; noise is referred "
          "to VIN in uV rms, per sample and in band; offsets are referred to each stage's input in mV")
    return result


def main():
    status = print_figures("model", lambda: figures(Path(env("SIGNOFF_DIR"))))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"CPU time of the simulations {(usage.ru_utime + usage.ru_stime) / 60:.2f} min")
    return status


if __name__ == "__main__":
    sys.exit(main())
