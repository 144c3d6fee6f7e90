"""The filter's local loops judged: each servo's and each rail's loop gain, crossover, phase margin and gain
margin at the three bias points (the loop-gain bench, benches/loglpf_loop.sp).

Each servo of the filter and each rail is a feedback loop at nA (architecture, section 4.1, "Local loops
are judged, not assumed"): a flipped voltage follower, whose high-impedance node (a servo's bias-device
drain with its MIM, a rail's shunt gate) drives the gate of a sink or shunt that holds a low-impedance node
(a folded pair's common source, the rail). Its loop gain falls from tens of dB at dc through the poles of
those two nodes, whose transconductances are I / (n U_T) at a few nA, so its crossover and margins move
with the bias and the corner, and nothing but a loop-gain run shows them.

The loop is broken at the gate of the device that closes it, which the generator names with its drain,
gate and source nets (cells/<kit>/loglpf_loops.toml, conloop.loglpf.local_loops): instance names do not
survive extraction, nets do. `probe_netlist` copies the cell netlist, moves that gate onto a net of its
own (brk_<loop>) and puts a 0 V source between the driving net and it, and a 0 A source into the driving
net. Two ac runs a loop and bias point (Middlebrook's double injection, R. D. Middlebrook, "Measurement of
loop gain in feedback systems", Int. J. Electronics 38, 1975): with the voltage injected,
T_v = -v_x / v_y (x the driving net, y the broken gate); with the current injected, T_i = -i_r / i_f (i_f the
injected current's share that flows on to y, i_r = i_f - 1 the share the driving side returns), and

    T = (T_v T_i - 1) / (T_v + T_i + 2),

the loop gain with the loading of the break kept: for a driver of gain -A and output impedance Z_o into a
load Z_i, T_v = A + Z_o / Z_i, T_i = (1 + A) Z_i / Z_o, and T = A Z_i / (Z_i + Z_o) (doc/loglpf.md, "The
loop-gain bench", and tests/test_loopgain.py hold it to a hand case).

`margins` reads T(f): the phase margin is 180 degrees plus the phase of T where |T| falls through 1 (the
least over every such crossing), the gain margin -20 log |T| where the phase passes -180 degrees (the least
over every such frequency in the sweep: a conditionally stable loop reads negative and fails), the phase
referred to the crossover (see `margins`). A loop whose gain at the sweep's start is not over 1, with no
crossing of |T| = 1 or no phase crossing in the sweep, is refused: an undecided margin is never a pass; a
loop of the wrong sign reads a phase margin 180 degrees off, negative.

Run by signoff as a command bench (signoff/loglpf_sky130.toml, bench `loop`):
    python -m conloop.loopgain cells/<kit>/loglpf_loops.toml
reads $SIGNOFF_NETLIST, $SIGNOFF_HEADER, $SIGNOFF_DIR and $SIGNOFF_SEED, runs one ngspice in
$SIGNOFF_DIR/loop, prints the figures as `name = value` and exits 1 on any failure.
"""

from __future__ import annotations

import cmath
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ConloopError
from .bench import command_bench, signoff_deck
from .files import read_toml
from .kits import get_kit
from .loop import pick_smallest
from .spice import Job, SpiceError, insert_at_marker, run

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("benches/loglpf_loop.sp")
# the bias points, in the order the deck visits them (the 1 kHz first: the benches' start is its point)
BIAS_POINTS = ("1k", "300", "3k")
PROBE_V = "vprb_{}"
PROBE_I = "iprb_{}"
BREAK_NET = "brk_{}"
LOOP_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


@dataclass(frozen=True)
class Loop:
    """One local loop: its name and the device whose gate closes it, by its drain, gate and source nets."""

    name: str
    drain: str
    gate: str
    source: str
    device: str = ""


def read_loops(path: str | Path) -> tuple[str, str, list[Loop]]:
    """The kit, the cell and the loops of a loops file (conloop.loglpf.local_loops); a missing or garbled
    file, or a loop without its nets, is a ConloopError that names it."""
    path = Path(path)
    data = read_toml(path, "loops file")
    try:
        kit, cell, entries = data["kit"], data["cell"], data["loop"]
        loops = [Loop(e["name"], e["drain"], e["gate"], e["source"], e.get("device", "")) for e in entries]
    except (KeyError, TypeError) as err:
        raise ConloopError(f"{path}: garbled loops file: {err!r}") from None
    for lp in loops:
        if not all(isinstance(v, str) for v in (lp.name, lp.drain, lp.gate, lp.source, lp.device)):
            raise ConloopError(f"{path}: loop {lp.name!r}: its name, device and nets must be strings")
        if not LOOP_NAME.match(lp.name) or not all((lp.drain, lp.gate, lp.source)):
            raise ConloopError(f"{path}: loop {lp.name!r} needs a lower-case name and its drain, gate and source nets")
    names = [lp.name for lp in loops]
    if not loops or len(set(names)) != len(names):
        raise ConloopError(f"{path}: the loops {names} must be one or more, each named once")
    return kit, cell, loops


def _joined(text: str) -> list[str]:
    """The netlist's lines with SPICE continuation lines (+ ...) joined to the line they continue."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1].rstrip() + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def probe_netlist(text: str, cell: str, loops: list[Loop]) -> str:
    """The netlist with every loop broken at its device's gate inside subcircuit `cell`: each transistor
    instance (an X or M line) whose drain, gate and source are the loop's nets gets the gate net
    brk_<loop> (every such instance: an extracted device may come in parallel parts), and the probe's two
    sources go in before the subcircuit's .ends. A loop whose device is not found, a missing subcircuit, or
    a break net the netlist already has, is a ConloopError."""
    lines = _joined(text)
    start = next((i for i, ln in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", ln, re.I)), None)
    if start is None:
        raise ConloopError(f"the netlist has no subcircuit {cell}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"^\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise ConloopError(f"subcircuit {cell} has no .ends")
    body_nets = {w.lower() for ln in lines[start:end] for w in ln.split()}
    for lp in loops:
        if BREAK_NET.format(lp.name) in body_nets:
            raise ConloopError(f"{cell} already has a net {BREAK_NET.format(lp.name)}")
        found = 0
        for i in range(start + 1, end):
            words = lines[i].split()
            if len(words) < 5 or words[0][0].lower() not in "xm":
                continue
            if [w.lower() for w in words[1:4]] == [lp.drain.lower(), lp.gate.lower(), lp.source.lower()]:
                words[2] = BREAK_NET.format(lp.name)
                lines[i] = " ".join(words)
                found += 1
        if not found:
            raise ConloopError(f"{cell}: no transistor with drain {lp.drain}, gate {lp.gate} and source "
                               f"{lp.source} (loop {lp.name}, device {lp.device or '?'})")
    probes = []
    for lp in loops:
        probes.append(f"{PROBE_V.format(lp.name).capitalize()} {BREAK_NET.format(lp.name)} {lp.gate} dc 0 ac 0")
        probes.append(f"{PROBE_I.format(lp.name).capitalize()} 0 {lp.gate} dc 0 ac 0")
    return "\n".join(lines[:end] + probes + lines[end:]) + "\n"


def analysis_lines(loops: list[Loop]) -> list[str]:
    """The deck's control lines at `* @bias_points`: at each bias point the operating point (with the ac
    bench's retry when the supply reads off its budget) and the two injections of each loop."""
    out = []
    for bias in BIAS_POINTS:
        out += [f"* the {bias} bias",
                f"alter vsel dc = $&ibias_{bias}_na",
                "op",
                f"let io_try = ibias_{bias}_na*1e-9*(v(tc) + t0_k)/t_ref_k",
                "let err_try = 100*(-i(vdd)/(idd_over_io*io_try) - 1)",
                "if abs(err_try) gt idd_tol_pct",
                "  op",
                "end",
                f"let io = ibias_{bias}_na*1e-9*(v(tc) + t0_k)/t_ref_k",
                f"let e{bias} = 100*(-i(vdd)/(idd_over_io*io) - 1)",
                f'set e{bias}_s = "$&e{bias}"']
        for lp in loops:
            v, i, brk = PROBE_V.format(lp.name), PROBE_I.format(lp.name), BREAK_NET.format(lp.name)
            out += [f"alter @v.xdut.{v}[acmag] = 1",
                    "ac dec $&points_per_decade $&f_start $&f_stop",
                    f"wrdata vinj_{lp.name}_{bias}.txt v(xdut.{lp.gate}) v(xdut.{brk})",
                    f"alter @v.xdut.{v}[acmag] = 0",
                    f"alter @i.xdut.{i}[acmag] = 1",
                    "ac dec $&points_per_decade $&f_start $&f_stop",
                    f"wrdata iinj_{lp.name}_{bias}.txt i(v.xdut.{v})",
                    f"alter @i.xdut.{i}[acmag] = 0"]
    out.append(f"let worst = abs($e{BIAS_POINTS[0]}_s)")
    for bias in BIAS_POINTS[1:]:
        out.append(f"let worst = abs($e{bias}_s) gt worst ? abs($e{bias}_s) : worst")
    return out


def deck_text(template: str, loops: list[Loop]) -> str:
    """The bench deck with its analysis written in."""
    return insert_at_marker(template, "bias_points", analysis_lines(loops))


# --- the loop gain from the two injections ---

def read_complex(path: str | Path, columns: int) -> tuple[list[float], list[list[complex]]]:
    """A table that ngspice's wrdata wrote from an ac plot: for each vector the frequency, the real and the
    imaginary part, so a row holds 3 x columns numbers. Returns the frequencies and one list of complex
    values a column. A missing, empty or garbled file, a short row, a value that is not finite or
    frequencies that differ between the columns or do not rise is a SpiceError."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no such table")
    freq: list[float] = []
    cols: list[list[complex]] = [[] for _ in range(columns)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(w) for w in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]!r}") from None
        if len(values) != 3 * columns:
            raise SpiceError(f"{path}:{number}: {len(values)} numbers where {3 * columns} were written")
        if not all(math.isfinite(v) for v in values):
            raise SpiceError(f"{path}:{number}: a value that is not finite")
        scales = values[0::3]
        if any(abs(s - scales[0]) > 1e-9 * abs(scales[0]) for s in scales):
            raise SpiceError(f"{path}:{number}: the columns' frequencies differ")
        if freq and not scales[0] > freq[-1]:
            raise SpiceError(f"{path}:{number}: the frequencies do not rise")
        freq.append(scales[0])
        for k in range(columns):
            cols[k].append(complex(values[3 * k + 1], values[3 * k + 2]))
    if len(freq) < 2:
        raise SpiceError(f"{path}: fewer than two rows")
    return freq, cols


def loop_gain(vx: list[complex], vy: list[complex], i_probe: list[complex]) -> list[complex]:
    """Middlebrook's double injection (module docstring): vx, vy the driving and the broken net with the
    voltage injected (1 V), i_probe the 0 V source's current with the current injected (1 A into x);
    ngspice's i(Vprb) flows from y through the source to x, so the share flowing on to y is -i_probe."""
    if not len(vx) == len(vy) == len(i_probe):
        raise ConloopError("the two injections' tables differ in length")
    out = []
    for x, y, ip in zip(vx, vy, i_probe):
        i_f = -ip
        if y == 0 or i_f == 0:
            raise ConloopError("an injection reached neither side of the break (a zero in its table)")
        t_v = -x / y
        t_i = 1 / i_f - 1
        den = t_v + t_i + 2
        if den == 0:
            raise ConloopError("the double injection's denominator is zero")
        out.append((t_v * t_i - 1) / den)
    return out


@dataclass(frozen=True)
class Margins:
    """What a loop gain gives: the highest crossover of |T| = 1, the least phase margin over every such
    crossing, the least gain margin over every phase crossing of -180 degrees, and where that is."""

    fx_hz: float
    pm_deg: float
    gm_db: float
    f180_hz: float
    t0_db: float


def _unwrapped_deg(t: list[complex]) -> list[float]:
    """The phase of T in degrees, continuous over the sweep from the first point's principal value."""
    out = [math.degrees(cmath.phase(t[0]))]
    for z in t[1:]:
        p = math.degrees(cmath.phase(z))
        p += 360 * round((out[-1] - p) / 360)
        out.append(p)
    return out


def margins(freq: list[float], t: list[complex]) -> Margins:
    """The margins of a loop gain T sampled at rising frequencies (module docstring). Between samples, |T|
    in dB and the phase are interpolated linearly in log f.

    The phase is continuous over the sweep and referred to the highest crossing of |T| = 1, where it is put
    in (-360, 0] degrees: a negative-feedback loop lags there by less than 360 degrees, and its margin is
    180 degrees plus that phase. The reference is taken there and not at the sweep's start, because a loop
    of very high dc gain may have an open-loop pole near 10 mHz in the right half plane (its phase is then
    -180 degrees at dc and rises to -90, -133 at the sweep's start on the circuit of 2026-12-20, the closed
    loop being stable: one counterclockwise encirclement of -1 for the one open-loop pole), which looks at
    the crossover like a pole at dc in the left half plane; a loop of the wrong sign then reads a margin
    180 degrees off, negative.
    The gain margin is the least -20 log |T| where the phase so referred passes an odd multiple of -180
    degrees anywhere in the sweep: past the crossover the usual margin, below it (|T| > 1) a conditionally
    stable loop's, which reads negative."""
    if len(freq) != len(t) or len(freq) < 2:
        raise ConloopError("a loop gain needs two or more samples, one a frequency")
    if not all(math.isfinite(f) and f > 0 for f in freq) or any(b <= a for a, b in zip(freq, freq[1:])):
        raise ConloopError("the frequencies must be positive and rise")
    if not all(math.isfinite(z.real) and math.isfinite(z.imag) and z != 0 for z in t):
        raise ConloopError("the loop gain has a zero or a value that is not finite")
    db = [20 * math.log10(abs(z)) for z in t]
    if db[0] <= 0:
        raise ConloopError(f"at {freq[0]:g} Hz the loop gain is {db[0]:.3g} dB: no loop gain over 1 (no loop)")
    ph = _unwrapped_deg(t)
    lf = [math.log(f) for f in freq]

    def at(k: int, a: float, values: list[float]) -> float:
        return values[k] + a * (values[k + 1] - values[k])

    # every crossing of |T| = 1: (frequency, unwrapped phase there)
    crossings = []
    for k in range(len(freq) - 1):
        if (db[k] > 0) != (db[k + 1] > 0):
            a = db[k] / (db[k] - db[k + 1])
            crossings.append((math.exp(at(k, a, lf)), at(k, a, ph)))
    if not crossings:
        raise ConloopError(f"|T| never falls through 1 up to {freq[-1]:g} Hz: no crossover, no phase margin")
    fx, ph_x = max(crossings)
    shift = -360 * math.ceil(ph_x / 360)          # puts the phase at the highest crossing in (-360, 0]
    ph = [p + shift for p in ph]
    crossings = [(f, p + shift) for f, p in crossings]
    # every crossing of an odd multiple of 180 degrees, 360 n - 180: (frequency, gain margin there)
    phase_cross = []
    for k in range(len(freq) - 1):
        lo, hi = sorted((ph[k], ph[k + 1]))
        for n in range(math.ceil((lo + 180) / 360), math.floor((hi + 180) / 360) + 1):
            level = 360 * n - 180
            if lo < level <= hi:
                a = (ph[k] - level) / (ph[k] - ph[k + 1])
                phase_cross.append((math.exp(at(k, a, lf)), -at(k, a, db)))
    pm = min(180 + p for _, p in crossings)
    if not phase_cross:
        k = max(range(len(freq)), key=lambda i: -abs((ph[i] % 360) - 180))   # nearest an odd multiple
        raise ConloopError(f"the phase of T never passes -180 degrees up to {freq[-1]:g} Hz (nearest "
                           f"{ph[k]:.4g} degrees at {freq[k]:.4g} Hz, |T| {db[k]:.4g} dB): the gain margin is "
                           f"undecided (phase margin {pm:.4g} degrees at {fx:.4g} Hz)")
    f180, gm = min(phase_cross, key=lambda c: c[1])
    return Margins(fx_hz=fx, pm_deg=pm, gm_db=gm, f180_hz=f180, t0_db=db[0])


# --- the second way: a closed loop's step overshoot ---

def step_overshoot(t: list[float], y: list[float], t_step: float) -> float:
    """The overshoot of a step response, as a fraction of the step: y's largest excursion past its final
    value (its last sample), in the step's direction, after t_step, over the step from y's value at t_step
    (interpolated) to the final value; 0 when y never passes the final value."""
    if len(t) != len(y) or len(t) < 3 or any(b <= a for a, b in zip(t, t[1:])):
        raise ConloopError("a step response needs three or more samples at rising times")
    if not t[0] < t_step < t[-1]:
        raise ConloopError(f"the step at {t_step:g} s is not inside the run (0 to {t[-1]:g} s)")
    k = max(i for i in range(len(t)) if t[i] <= t_step)
    y0 = y[k] + (y[k + 1] - y[k]) * (t_step - t[k]) / (t[k + 1] - t[k])
    step = y[-1] - y0
    if step == 0:
        raise ConloopError("the response does not move: no step to measure")
    sign = 1.0 if step > 0 else -1.0
    return max(0.0, max((v - y[-1]) * sign for tv, v in zip(t, y) if tv > t_step) / abs(step))


def overshoot_pm_deg(overshoot: float) -> float:
    """The phase margin of the two-pole loop whose closed loop T / (1 + T) steps with this overshoot (a
    fraction, 0 < overshoot < 1): the damping zeta = -ln(os) / sqrt(pi^2 + ln^2(os)) of the second-order
    closed loop, and PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)) (the standard relation; zeta
    = 0.5: 16.3 % and 51.8 degrees; zeta = 1 / sqrt 2: 4.3 % and 65.5 degrees)."""
    if not 0 < overshoot < 1:
        raise ConloopError(f"an overshoot of {overshoot!r} has no second-order damping (0 < os < 1)")
    ln = math.log(overshoot)
    zeta = -ln / math.sqrt(math.pi ** 2 + ln ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def least(values: dict[str, float]) -> tuple[str, float]:
    """The least value and its key: conloop.loop.pick_smallest (the first in order on a tie; an empty table
    or a value that is not finite is an error)."""
    value, key = pick_smallest((v, k) for k, v in values.items())
    return key, value


def loop_figures(folder: str | Path, loops: list[Loop]) -> tuple[dict[str, float], list[str]]:
    """Every loop's margins at every bias point from the run folder's tables, the least at each bias point,
    and a table of lines for the run's log."""
    folder = Path(folder)
    fig: dict[str, float] = {}
    rows = [f"{'loop':10s} {'bias':>5s} {'T0 dB':>8s} {'fx Hz':>12s} {'PM deg':>8s} {'f180 Hz':>12s} {'GM dB':>8s}"]
    for bias in BIAS_POINTS:
        pms, gms = {}, {}
        for lp in loops:
            where = f"loop {lp.name} at the {bias} bias"
            try:
                freq, (vx, vy) = read_complex(folder / f"vinj_{lp.name}_{bias}.txt", 2)
                freq_i, (ip,) = read_complex(folder / f"iinj_{lp.name}_{bias}.txt", 1)
                if len(freq_i) != len(freq) or any(abs(a - b) > 1e-9 * a for a, b in zip(freq, freq_i)):
                    raise ConloopError("the two injections were swept at different frequencies")
                m = margins(freq, loop_gain(vx, vy, ip))
            except ConloopError as err:
                raise ConloopError(f"{where}: {err}") from None
            fig[f"fx_{lp.name}_{bias}_hz"] = m.fx_hz
            fig[f"pm_{lp.name}_{bias}_deg"] = pms[lp.name] = m.pm_deg
            fig[f"gm_{lp.name}_{bias}_db"] = gms[lp.name] = m.gm_db
            rows.append(f"{lp.name:10s} {bias:>5s} {m.t0_db:8.2f} {m.fx_hz:12.5g} {m.pm_deg:8.3f} {m.f180_hz:12.5g} "
                        f"{m.gm_db:8.3f}")
        name, fig[f"pm_{bias}_deg"] = least(pms)
        rows.append(f"{'least PM':10s} {bias:>5s} {name}")
        name, fig[f"gm_{bias}_db"] = least(gms)
        rows.append(f"{'least GM':10s} {bias:>5s} {name}")
    return fig, rows


def run_bench(deck: str, loops: list[Loop], folder: str | Path, kit: str, seed: int = 1) -> tuple[dict[str, float], list[str]]:
    """Run a composed loop-bench deck in `folder` (conloop's runner: one thread, the kit's start-up lines)
    and read its figures: the deck's idd_err_pct and every loop's margins."""
    printed = run(Job(deck, ("idd_err_pct", "loop_runs_done"), Path(folder), seed=seed,
                      init=tuple(get_kit(kit).init_lines())))
    fig, rows = loop_figures(folder, loops)
    return {**fig, "idd_err_pct": printed["idd_err_pct"]}, rows


def loop_signoff_deck(template: str, loops: list[Loop], header: Path, netlist: Path) -> str:
    """The deck as the command bench runs it: the bench's analysis lines for the loops written in, behind
    signoff's header and the probed copy of the netlist (conloop.bench.signoff_deck)."""
    return signoff_deck(deck_text(template, loops), header, netlist)


def main(argv: list[str] | None = None) -> int:
    """python -m conloop.loopgain LOOPS_TOML, run by signoff's command bench (module docstring)."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m conloop.loopgain cells/<kit>/loglpf_loops.toml (run by signoff)", file=sys.stderr)
        return 2

    def work(netlist: Path, header: Path, run_dir: Path, seed: int) -> dict[str, float]:
        kit, cell, loops = read_loops(args[0])
        probed = run_dir / "probed.spice"
        probed.write_text(probe_netlist(netlist.read_text(), cell, loops))
        deck = loop_signoff_deck((ROOT / DECK).read_text(), loops, header.resolve(), probed.resolve())
        fig, rows = run_bench(deck, loops, run_dir / "loop", kit, seed)
        (run_dir / "loops.txt").write_text("\n".join(rows) + "\n")
        return fig

    return command_bench("loopgain", "loop bench", work)


if __name__ == "__main__":
    raise SystemExit(main())
