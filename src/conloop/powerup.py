"""The filter's power-up judged at the three bias points: from a dead supply to the operating point, within
its run (the power-up bench, benches/loglpf_powerup_bias.sp; design review R20).

The log-domain low-pass (cell loglpf) starts by slewing: about 19 pF of pmos gates charged by currents in
proportion to ibias, so its start lasts about in proportion to 1 / ibias (design review R20: 5.2 ms at
ss_cold at the 1 kHz bias, so 27 to 29 ms at the 300 Hz bias by that arithmetic, past the 8 ms run of
benches/loglpf_powerup.sp and the benches' old 10 ms op fallback). A start that latches, or that ends in a
state other than the operating point, is a false state; one that has not ended by the end of the run is
a start not shown. The tuning range is the bias's range (architecture, section 4.1, "The whole tuning
range"), so the start is judged at the 300 Hz, 1 kHz and 3 kHz bias, each run as long as its bias asks.

At each bias point one ngspice run (the deck's comment block says how):
  a. the operating point with vdd and ibias at their final values, found as the op bench finds it, with
     every inner net of the cell and the output current recorded (op.txt);
  b. the start: vdd and ibias ramped from 0, every node from 0 V, to t_end = t_start_ms_na / ibias_na ms
     (t_start_ms_na from the generated include, ibias_na the bias point's ibias at 27 C), every inner net
     and i(vo) over the run (tran.txt).
The inner nets are every net of the cell's subcircuit in the netlist but its ports, read off the netlist
here (`inner_nets`): device names do not survive extraction, nets do. This is why the bench is a Python
command bench and not a deck with a `post` script: the deck's save and write lines are written from the
netlist that signoff gives ($SIGNOFF_NETLIST), extracted or not.

The figures, for each bias point b in 300, 1k, 3k:
  startup_<b>_ms     the time after which the output current stays within startup_band_pct of Iq
                     (Iq = iq_over_io ibias(T)) of its value at t_end, ms (conloop.stepbench.settling_time)
  startup_frac_<b>   startup_<b>_ms over t_end: how much of the run the start took (row: well under 1)
  state_err_<b>_mv   the largest |v(t_end) - v(op)| over every inner net, mV: the start ends where the
                     operating point is, or in a false state
  out_err_<b>_pct    |i(vo)(t_end) - i(vo)(op)| over Iq, %: the output current, the same check
  tail_pp_<b>_mv     the largest peak-to-peak of any inner net over the last tail_frac of the run, mV: an
                     oscillation that outlives the start
  idd_err_<b>_pct    the supply current at the operating point against the generator's budget, % (the deck
                     refuses a point more than idd_tol_pct off it: a false operating point is no reference)
The rows (signoff/loglpf_sky130.toml) hold the start to a share of its run and its end to the operating
point within 1 mV and 0.1 % of Iq. A failed simulation, a missing or garbled table, a run cut short
of t_end or a net missing from a table is a ConloopError: main exits 1 and prints no figure (a check that
cannot run is never a pass).

Run by signoff as a command bench (signoff/loglpf_sky130.toml, bench `powerup`):
    python -m conloop.powerup sky130
reads $SIGNOFF_NETLIST, $SIGNOFF_HEADER, $SIGNOFF_DIR and $SIGNOFF_SEED, runs the three bias points' ngspice
runs in parallel in $SIGNOFF_DIR/powerup_<b> (one thread a run), prints the figures as `name = value`,
writes every net's operating point, end value and tail swing to $SIGNOFF_DIR/powerup.txt, and exits 1 on
any failure.
"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import ConloopError
from .bench import command_bench, signoff_deck
from .kits import get_kit
from .loop import pick_largest
from .spice import Job, SpiceError, insert_at_marker, run_many, set_params
from .stepbench import peak_to_peak, settling_time

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("benches/loglpf_powerup_bias.sp")
CELL = "loglpf"
# the bias points, by the suffix of the prediction's .param ibias_<b>_na
BIAS_POINTS = ("300", "1k", "3k")
# what the deck prints for this module, each a number
PRINTED = ("t_end_s", "t_ramp_s", "iq_a", "idd_err_pct", "startup_band_pct", "tail_frac", "t_eps_s")
OUTPUT = "i(vo)"
OP_TABLE = "op.txt"
TRAN_TABLE = "tran.txt"
# the elements whose nodes are a fixed count of words after the name
FIXED_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "m": 4, "j": 3}
GROUND = {"0", "gnd"}


def figure_names(bias: str) -> tuple[str, ...]:
    """The figures of one bias point, in the order they are printed."""
    return (f"startup_{bias}_ms", f"startup_frac_{bias}", f"state_err_{bias}_mv", f"out_err_{bias}_pct",
            f"tail_pp_{bias}_mv", f"idd_err_{bias}_pct")


# --- the netlist's inner nets ---

def _logical_lines(text: str) -> list[str]:
    """The netlist's lines with continuation lines (+ ...) joined to the line they continue, inline
    comments ($ or ; after a blank) dropped and `name = value` written `name=value`."""
    out: list[str] = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0][1:]
        line = re.sub(r"\s*=\s*", "=", line).rstrip()
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _words_before_params(words: list[str]) -> list[str]:
    """The words of a line up to its first `name=value` word or `params:`."""
    for k, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            return words[:k]
    return words


def _element_nodes(words: list[str]) -> list[str]:
    """The nodes of one element line; an element this reader does not know, or one with too few words, is a
    ConloopError (a net list that does not parse is never read as one with fewer nets)."""
    kind = words[0][0].lower()
    if kind == "x":
        head = _words_before_params(words)
        if len(head) < 3:
            raise ConloopError(f"{words[0]}: a subcircuit instance needs its nodes and its subcircuit's name")
        return head[1:-1]
    if kind in ("e", "g"):
        # e/g n+ n- nc+ nc- gain (a linear controlled source), or n+ n- and an expression (value=, poly,
        # table, cur=, vol=): two nodes, whose controlling nodes are nets that other lines hold
        rest = [w.lower() for w in words[3:5]]
        linear = len(words) >= 6 and not any(
            "=" in w or "(" in w or "{" in w or w in ("value", "table", "poly", "cur", "vol") for w in rest)
        count = 4 if linear else 2
    elif kind in FIXED_NODES:
        count = FIXED_NODES[kind]
    else:
        raise ConloopError(f"{words[0]}: an element of kind {kind!r} this reader does not know")
    if len(words) < count + 1:
        raise ConloopError(f"{words[0]}: {len(words) - 1} words where {count} nodes were expected")
    return words[1:count + 1]


def inner_nets(text: str, cell: str) -> tuple[list[str], list[str]]:
    """The ports of subcircuit `cell` in a SPICE netlist and every other net of its body, lower case, each
    once, in the order of first use (ground, 0 or gnd, is no net of its own). A missing subcircuit, one with
    no ports, no .ends or no inner net, a nested subcircuit, or an element line that does not parse is a
    ConloopError."""
    lines = _logical_lines(text)
    start = next((i for i, ln in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", ln, re.I)), None)
    if start is None:
        raise ConloopError(f"the netlist has no subcircuit {cell}")
    ports = [w.lower() for w in _words_before_params(lines[start].split())[2:]]
    if not ports:
        raise ConloopError(f"subcircuit {cell} has no ports")
    nets: list[str] = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0].lower() == ".subckt":
            raise ConloopError(f"subcircuit {cell} holds a subcircuit of its own ({words[1] if len(words) > 1 else '?'})")
        if words[0].startswith("."):
            continue     # .param, .model and the like: no nets
        for node in _element_nodes(words):
            node = node.lower()
            if node not in GROUND and node not in ports and node not in nets:
                nets.append(node)
    else:
        raise ConloopError(f"subcircuit {cell} has no .ends")
    if not nets:
        raise ConloopError(f"subcircuit {cell} has no inner net")
    return ports, nets


def net_vector(net: str) -> str:
    """The vector of an inner net of the bench's instance Xdut."""
    return f"v(xdut.{net})"


# --- the deck ---

def bias_deck(template: str, bias: str, nets: list[str]) -> str:
    """The bench deck for one bias point: ibias_point_na set to the prediction's ibias_<bias>_na, and the
    lines that save and write i(vo) and every inner net written in at the deck's markers."""
    if bias not in BIAS_POINTS:
        raise ConloopError(f"unknown bias point {bias!r}: the bench knows {', '.join(BIAS_POINTS)}")
    vectors = " ".join([OUTPUT, *(net_vector(n) for n in nets)])
    deck = set_params(template, ibias_point_na=f"{{ibias_{bias}_na}}")
    deck = insert_at_marker(deck, "save", [f"save i(vdd) v(tc) {vectors}"])
    deck = insert_at_marker(deck, "write_op", [f"wrdata {OP_TABLE} {vectors}"])
    return insert_at_marker(deck, "write_tran", [f"wrdata {TRAN_TABLE} {vectors}"])


def bias_job(deck: str, bias: str, folder: Path, kit: str, seed: int = 1) -> Job:
    """One bias point's run in its own folder, folder/powerup_<bias>, with the kit's start-up lines."""
    return Job(deck, PRINTED, Path(folder) / f"powerup_{bias}", seed=seed, init=tuple(get_kit(kit).init_lines()))


# --- the tables ---

def read_named_table(path: str | Path, names: list[str], min_rows: int) -> dict[str, np.ndarray]:
    """A table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames: a header of the scale's name
    and the vectors' names, then one row a point. Returns each named column and the scale ("scale"). A
    missing or empty file, a header that is not the names asked in their order, a short or garbled row, a
    value that is not finite, or fewer than `min_rows` rows is a SpiceError."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no such table")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if not lines:
        raise SpiceError(f"{path}: an empty table")
    header = lines[0].split()
    if [h.lower() for h in header[1:]] != [n.lower() for n in names]:
        missing = [n for n in names if n.lower() not in {h.lower() for h in header[1:]}]
        raise SpiceError(f"{path}: the columns are not the vectors written" +
                         (f" (missing {', '.join(missing)})" if missing else f" (header {' '.join(header)[:120]!r})"))
    width = len(names) + 1
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]!r}") from None
        if len(values) != width:
            raise SpiceError(f"{path}:{number}: {len(values)} numbers where {width} were written")
        if not all(math.isfinite(v) for v in values):
            raise SpiceError(f"{path}:{number}: a value that is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise SpiceError(f"{path}: {len(rows)} rows where at least {min_rows} were written")
    data = np.array(rows)
    return {"scale": data[:, 0], **{name: data[:, k + 1] for k, name in enumerate(names)}}


# --- the judgement ---

def judge(bias: str, nets: list[str], op: dict[str, np.ndarray], tran: dict[str, np.ndarray],
          printed: dict[str, float]) -> tuple[dict[str, float], list[str]]:
    """One bias point's figures (module docstring) from its operating point (`op`, one row), its start
    (`tran`, over the run) and what its deck printed; and a table of every net for the run's log. A run
    that does not reach t_end is refused (cut short)."""
    t = tran["scale"]
    t_end, eps, iq = printed["t_end_s"], printed["t_eps_s"], printed["iq_a"]
    if not (t_end > 0 and iq > 0):
        raise ConloopError(f"the {bias} bias: t_end {t_end!r} s and Iq {iq!r} A must be positive")
    # the deck prints six significant digits, the table ten
    if abs(t[-1] - t_end) > max(eps, 1e-5 * t_end) or abs(t[0]) > eps:
        raise ConloopError(f"the {bias} bias: the run spans {t[0]:.6g} to {t[-1]:.6g} s, not 0 to {t_end:.6g} s "
                           "(cut short)")
    startup = settling_time(t, tran[OUTPUT], 0.0, t_end, printed["startup_band_pct"] / 100 * iq, eps)
    tail_start = (1 - printed["tail_frac"]) * t_end
    errors, swings, rows = {}, {}, []
    rows.append(f"{'net':14s} {'op V':>12s} {'end V':>12s} {'err mV':>10s} {'tail pp mV':>11s}")
    for net in nets:
        v = net_vector(net)
        errors[net] = float(tran[v][-1] - op[v][0])
        swings[net] = peak_to_peak(t, tran[v], tail_start, t_end, eps)
        rows.append(f"{net:14s} {op[v][0]:12.6f} {tran[v][-1]:12.6f} {errors[net] * 1e3:10.4f} "
                    f"{swings[net] * 1e3:11.4g}")
    state_err, worst_state = pick_largest((abs(e), n) for n, e in errors.items())
    tail_pp, worst_tail = pick_largest((s, n) for n, s in swings.items())
    out_err = abs(float(tran[OUTPUT][-1] - op[OUTPUT][0])) / iq
    rows.append(f"largest state error at the {bias} bias: {worst_state}; largest tail swing: {worst_tail}; "
                f"output {op[OUTPUT][0] * 1e9:.5g} nA at the op, {tran[OUTPUT][-1] * 1e9:.5g} nA at t_end")
    fig = dict(zip(figure_names(bias), (startup * 1e3, startup / t_end, state_err * 1e3, 100 * out_err,
                                        tail_pp * 1e3, printed["idd_err_pct"])))
    return fig, rows


def read_and_judge(job: Job, bias: str, nets: list[str], printed: dict[str, float]) -> tuple[dict[str, float], list[str]]:
    """Read a finished run's two tables and judge them."""
    vectors = [OUTPUT, *(net_vector(n) for n in nets)]
    op = read_named_table(Path(job.folder) / OP_TABLE, vectors, 1)
    tran = read_named_table(Path(job.folder) / TRAN_TABLE, vectors, 2)
    return judge(bias, nets, op, tran, printed)


def run_bench(jobs: dict[str, Job], nets: list[str]) -> tuple[dict[str, float], list[str]]:
    """Run the bias points' jobs in parallel (one ngspice process each, one thread a process) and judge each:
    every figure and every net's row. Any failed run or unreadable table raises."""
    biases = list(jobs)
    printed = run_many([jobs[b] for b in biases], workers=len(biases))
    fig: dict[str, float] = {}
    rows: list[str] = []
    for bias, out in zip(biases, printed):
        try:
            f, r = read_and_judge(jobs[bias], bias, nets, out)
        except ConloopError as err:
            raise ConloopError(f"the {bias} bias: {err}") from None
        fig.update(f)
        rows += [f"--- the {bias} bias: t_end {out['t_end_s'] * 1e3:.4g} ms ---", *r]
    return fig, rows


def main(argv: list[str] | None = None) -> int:
    """python -m conloop.powerup KIT [CELL], run by signoff's command bench (module docstring)."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2):
        print("usage: python -m conloop.powerup KIT [CELL] (run by signoff; CELL defaults to loglpf)", file=sys.stderr)
        return 2
    kit, cell = args[0], (args[1] if len(args) == 2 else CELL)

    def work(netlist: Path, header: Path, folder: Path, seed: int) -> dict[str, float]:
        get_kit(kit)
        _, nets = inner_nets(netlist.read_text(), cell)
        template = (ROOT / DECK).read_text()
        jobs = {b: bias_job(signoff_deck(bias_deck(template, b, nets), header.resolve(), netlist.resolve()),
                            b, folder, kit, seed) for b in BIAS_POINTS}
        fig, rows = run_bench(jobs, nets)
        (folder / "powerup.txt").write_text("\n".join(rows) + "\n")
        return fig

    return command_bench("powerup", "power-up bench", work)


if __name__ == "__main__":
    raise SystemExit(main())
