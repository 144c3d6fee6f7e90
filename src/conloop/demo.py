"""`conloop demo`: one cell netlisted from the committed files, its bench at the typical corner, and a
datasheet line a figure: the specification's limit, the predicted value where the synthesis predicts one,
the simulated value, met or missed, and a missed row's line on the pending list.

The table reads its limits from the sign-off configuration (signoff/<cell>_<kit>.toml and the
specification it includes) and the pending list (signoff/pending); it judges one run at the typical
corner, so it signs nothing off: `signoff run` does, at every corner. Every input is read and checked
before ngspice runs, so a garbled or negative bias is one line and no simulation.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import ConloopError
from .bench import bench_job
from .files import read_text, read_toml
from .generate import write_cell
from .kits import KITS, get_kit
from .loglpf import BIAS_PARAMS, CIRCUIT_PATH, load_circuit, load_design, read_prediction
from .spice import SpiceError, first_error_line, run_many

FIGURES = ("err_pct", "swing_err_pct", "swing_full_err_pct")
# the bench's operating-point check: it prints these only when I1, I2 and every node hold
OP_FIGURES = ("i1_na", "i2_na", "node_min_v", "node_max_v")

# the ac bench's figures that the demo judges (benches/loglpf_ac.sp)
LOGLPF_FIGURES = ("fc_hz", "fc_300_hz", "fc_3k_hz", "gain_db", "peak_db", "atten_10fc_db",
                  "atten_10fc_300_db", "atten_10fc_3k_db")
LOGLPF_DESIGN = Path("designs/loglpf.toml")
PENDING = Path("signoff/pending")

# each figure in a few plain words, as the table names it beside its row
WORDS = {
    "fc_hz": "cutoff (-3 dB), 1 kHz bias",
    "fc_300_hz": "cutoff (-3 dB), 300 Hz bias",
    "fc_3k_hz": "cutoff (-3 dB), 3 kHz bias",
    "gain_db": "passband gain at 20 Hz",
    "peak_db": "peaking over the 20 Hz gain",
    "atten_10fc_db": "roll-off at 10 x cutoff, 1 kHz bias",
    "atten_10fc_300_db": "roll-off at 10 x cutoff, 300 Hz bias",
    "atten_10fc_3k_db": "roll-off at 10 x cutoff, 3 kHz bias",
    "err_pct": "loop error at the quiescent point",
    "swing_err_pct": "largest loop error, m = -0.5 to 0.5",
    "swing_full_err_pct": "largest loop error, m = -0.9 to 0.9",
}


# --- the specification's rows, the pending list, the table ------------------------------------------------

@dataclass(frozen=True)
class Row:
    """One [[spec]] row of a sign-off configuration, as the demo judges one run with it."""

    name: str
    figure: str                 # the bench's figure (the row's `figure` less its `bench.`)
    lo: float | None
    hi: float | None
    unit: str = ""
    stretch: bool = False       # a stretch row gates nothing in signoff
    statistic: str = ""         # e.g. "3sigma of 40 samples": one run does not give it

    @property
    def limit(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.lo is not None and self.hi is not None:
            return f"{self.lo:g} to {self.hi:g}{unit}"
        if self.lo is not None:
            return f"at least {self.lo:g}{unit}"
        return f"at most {self.hi:g}{unit}"

    def met(self, value: float) -> bool:
        """The row's limits hold the value (both ends included, as signoff's "at least", "at most")."""
        return (self.lo is None or value >= self.lo) and (self.hi is None or value <= self.hi)


def _limit(spec: dict, key: str, where: str) -> float | None:
    value = spec.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConloopError(f"{where}: {key} = {value!r} is not a finite number")
    return float(value)


def spec_rows(config: Path, bench: str, corner: str = "tt", root: Path = Path(".")) -> list[Row]:
    """The rows of a sign-off configuration and the specification it includes whose figure is `bench.<name>`
    and which hold at `corner` (a row with no `corners` holds at every corner), in file order; a missing or
    garbled file or row is a ConloopError that names it."""
    conf = read_toml(config, "sign-off configuration")
    includes = conf.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise ConloopError(f"{config}: include must be a file name or a list of them, got {includes!r}")
    # the specification's rows first, then the configuration's own (the project's rows beside them)
    sources = [(Path(root) / name, read_toml(Path(root) / name, "specification")) for name in includes]
    sources.append((config, conf))
    rows = []
    for path, data in sources:
        specs = data.get("spec", [])
        if not isinstance(specs, list):
            raise ConloopError(f"{path}: spec must be [[spec]] rows")
        for number, spec in enumerate(specs, 1):
            label = spec.get("name", "unnamed") if isinstance(spec, dict) else repr(spec)
            where = f"{path}: [[spec]] row {number} ({label})"
            if not isinstance(spec, dict) or not isinstance(spec.get("name"), str) \
                    or not isinstance(spec.get("figure"), str):
                raise ConloopError(f"{where}: a row needs a name and a figure")
            if not spec["figure"].startswith(f"{bench}."):
                continue
            corners = spec.get("corners")
            if corners is not None and (not isinstance(corners, list) or not all(isinstance(c, str) for c in corners)):
                raise ConloopError(f"{where}: corners must be a list of corner names, got {corners!r}")
            if corners is not None and corner not in corners:
                continue
            lo, hi = _limit(spec, "min", where), _limit(spec, "max", where)
            if lo is None and hi is None:
                raise ConloopError(f"{where}: the row has neither min nor max")
            statistic = ""
            if "samples" in spec:
                words = {"3sigma": "mean +-3 sigma"}.get(spec.get("statistic"), spec.get("statistic", "a statistic"))
                statistic = f"{words} of {spec['samples']} mismatch samples"
            rows.append(Row(spec["name"], spec["figure"][len(bench) + 1:], lo, hi, str(spec.get("unit", "")),
                            bool(spec.get("stretch", False)), statistic))
    return rows


def pending_keys(path: Path = PENDING) -> set[str]:
    """The keys of the pending list (the first word of each line; '#' starts a comment line)."""
    text = read_text(path, "pending list")
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")}


def pending_row(keys: set[str], config: str, row: str) -> str | None:
    """The pending list's line for a row of a configuration: its schematic item (`CONFIG:spec:ROW/schematic`),
    the row itself, its stretch row (`conloop:stretch:CONFIG:ROW`) or the configuration's wildcard."""
    for key in (f"{config}:spec:{row}/schematic", f"{config}:spec:{row}", f"conloop:stretch:{config}:{row}",
                f"{config}:*"):
        if key in keys:
            return key
    return None


def _value(value: float, unit: str) -> str:
    text = f"{round(value, 4) or 0.0:.5g}"        # `or 0.0` writes a rounded -0.0 as 0
    return f"{text} {unit}".strip()


def judge_table(rows: list[Row], figures: dict[str, float], config: str, keys: set[str],
                predicted: dict[str, float] | None = None) -> tuple[list[str], int]:
    """The table's lines, one a row judged (statistic rows apart, under it), and the count of missed rows:
    each row's name, its figure in plain words, its limit, the predicted value where there is one, the
    simulated value and met or missed, a missed row naming its pending line or saying it has none. With no
    predictions the predicted column is left out."""
    predicted = predicted or {}
    head = ("row", "figure", "limit", "predicted", "simulated", "verdict")
    table, missed = [], 0
    for row in rows:
        if row.statistic:
            continue
        value = figures.get(row.figure)
        want = predicted.get(row.figure)
        if value is None:
            simulated, verdict = "-", "not measured by this run"
        else:
            simulated = _value(value, row.unit)
            if want:
                simulated += f" ({100 * (value / want - 1):+.1f} %)"
            if row.met(value):
                verdict = "met"
            else:
                missed += 1
                key = pending_row(keys, config, row.name)
                kind = "missed (stretch row)" if row.stretch else "missed"
                verdict = f"{kind}; pending: {key}" if key else f"{kind}; not on the pending list"
        table.append((row.name, WORDS.get(row.figure, row.figure), row.limit,
                      _value(want, row.unit) if want else "-", simulated, verdict))
    if not predicted:
        head, table = head[:3] + head[4:], [line[:3] + line[4:] for line in table]
    widths = [max(len(line[i]) for line in [head, *table]) for i in range(len(head) - 1)]
    lines = ["  " + "  ".join(cell.ljust(w) for cell, w in zip(line[:-1], widths)) + "  " + line[-1]
             for line in [head, *table]]
    for row in rows:
        if row.statistic:
            lines.append(f"  not judged here: {row.name} ({WORDS.get(row.figure, row.figure)}, {row.limit}) holds "
                         f"the {row.statistic}, which one run does not give (signoff runs them)")
    return lines, missed


def unjudged(figures: tuple[str, ...], rows: list[Row]) -> list[str]:
    """The printed figures that no row judges."""
    judged = {row.figure for row in rows}
    return [name for name in figures if name not in judged]


def _shown(path: Path) -> str:
    """A path as the user reads it: relative to the working folder where it lies under it."""
    try:
        return str(Path(path).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def run_failure(err: SpiceError, folder: Path) -> str:
    """The one-line message of a failed bench run: the first error line of the run's output (run.out) where
    it has one, else the runner's own message, and the run folder."""
    out = Path(folder) / "run.out"
    cause = first_error_line(out.read_text(errors="replace")) if out.is_file() else None
    return (f"the bench failed in ngspice: {cause or err}; the run folder: {_shown(folder)} "
            f"(its deck run.sp, ngspice's output run.out)")


def _run(jobs):
    """run_many, a failure told by run_failure with the folder of the run that failed."""
    try:
        return run_many(jobs)
    except SpiceError as err:
        folder = next((job.folder for job in jobs if str(err).startswith(str(job.folder))), jobs[0].folder)
        raise ConloopError(run_failure(err, folder)) from None


# --- the filter's demo ------------------------------------------------------------------------------------

PARAM = re.compile(r"^\s*\.param\s+(\w+)(.*)$", re.IGNORECASE | re.MULTILINE)


def check_bench_bias(path: Path, expect: dict[str, float], kit: str) -> None:
    """The benches' copy of the bias (predict/loglpf_<kit>.spice): each of BIAS_PARAMS on one `.param name =
    value` line, a positive finite number, equal to the prediction file's [bias] (`expect`). A missing or cut
    file, a missing, repeated or garbled line, or a value that differs is a ConloopError that names it."""
    remake = f"remake both with conloop synth filters/loglpf.toml --kit {kit}"
    try:
        text = read_text(path, "file of the benches' bias")
    except ConloopError as err:
        raise ConloopError(f"{err}: {remake}") from None
    lines: dict[str, list[str]] = {}
    for name, rest in PARAM.findall(text):
        lines.setdefault(name.lower(), []).append(rest)
    for name in BIAS_PARAMS:
        found = lines.get(name, [])
        if len(found) != 1:
            count = "no line" if not found else f"{len(found)} lines"
            raise ConloopError(f"{path}: {count} '.param {name} = ...' where the benches read one: {remake}")
        m = re.fullmatch(r"\s*=\s*(\S+)\s*", found[0])
        try:
            value = float(m.group(1)) if m else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise ConloopError(f"{path}: '.param {name}{found[0]}' is not a positive finite number: {remake}")
        if not math.isclose(value, expect[name], rel_tol=1e-9):
            raise ConloopError(f"{path}: {name} = {value!r}, but the prediction file's [bias] has "
                               f"{expect[name]!r}: {remake}")


def check_loglpf_inputs(kit_name: str) -> dict[str, float]:
    """Read and check every input of the filter's demo before any simulation, each by its loader: the design
    (designs/loglpf.toml), the circuit file, the prediction (its [bias] and predicted cutoff, and its sizes
    digest against the design's), the benches' copy of the bias, the bench, the sign-off configuration and the
    pending list. Returns the prediction's bias parameters and fc_1k_hz; any fault is one ConloopError."""
    kit = get_kit(kit_name)
    design = load_design(LOGLPF_DESIGN, kit.name)
    load_circuit(CIRCUIT_PATH, kit.name)
    values = read_prediction(kit.name, Path("."), BIAS_PARAMS, ("fc_1k_hz",))
    pred_path = Path("predict") / f"loglpf_{kit.name}.toml"
    table = read_toml(pred_path, "prediction file").get("filter")
    digest = table.get("sizes_digest") if isinstance(table, dict) else None
    if digest != design.sizes_digest:
        raise ConloopError(f"{pred_path}: sizes_digest {digest!r}, but {LOGLPF_DESIGN} [{kit.name}] has "
                           f"{design.sizes_digest!r}: the prediction is of other sizes; remake both with "
                           f"conloop synth filters/loglpf.toml --kit {kit.name}")
    check_bench_bias(Path("predict") / f"loglpf_{kit.name}.spice", values, kit.name)
    if not Path("benches/loglpf_ac.sp").is_file():
        raise ConloopError("benches/loglpf_ac.sp: no such bench")
    return values


def demo_loglpf(build: Path, kit_name: str = "sky130") -> int:
    """The main job on its embedded default: the 1 kHz filter for SKY130, netlisted from the committed design
    and circuit files, its ac bench at the typical corner at the predicted bias, and a table of each figure
    with its limit (the sign-off configuration's rows that hold at tt), the predicted value where the
    synthesis predicts one, the simulated value and met or missed, then the run folder and the command that
    signs the block off. Every input is read and checked before ngspice runs; a refused input or a failed
    run is one ConloopError (exit 1). Exit 0 when the bench ran: a missed row is a finding, printed, not a
    failure of the demo."""
    kit = get_kit(kit_name)
    values = check_loglpf_inputs(kit.name)
    name = f"loglpf_{kit.name}"
    config = Path("signoff") / f"{name}.toml"
    rows = spec_rows(config, "ac", kit.corners[0].name)
    keys = pending_keys()
    folder = build / "demo" / name
    cell = write_cell(LOGLPF_DESIGN, kit.name, folder / "loglpf.spice")
    cells = [cell, Path(f"predict/{name}.spice"), folder / "loglpf_bench.spice"]
    job = bench_job(Path("benches/loglpf_ac.sp"), kit, cells, kit.corners[0], folder / "run", LOGLPF_FIGURES)
    figures = _run([job])[0]
    print(f"loglpf {kit.name} at tt: the ac bench at the predicted bias (ibias {values['ibias_300_na']:.4g} / "
          f"{values['ibias_1k_na']:.4g} / {values['ibias_3k_na']:.4g} nA at 27 C for a 300 Hz / 1 kHz / 3 kHz "
          f"cutoff), judged by the rows of {config} that hold at tt")
    predicted = {"fc_300_hz": 300.0, "fc_hz": values["fc_1k_hz"], "fc_3k_hz": 3000.0}
    lines, missed = judge_table(rows, figures, name, keys, predicted)
    print("\n".join(lines))
    for figure in unjudged(LOGLPF_FIGURES, rows):
        print(f"  {WORDS.get(figure, figure)}: {figure} = {figures[figure]:.5g}, which no row judges")
    judged = sum(1 for row in rows if not row.statistic)
    print(f"{missed} of {judged} rows missed at tt (a finding of this run, not a failure of the demo; "
          f"the pending list {PENDING} says why)")
    print(f"run folder: {_shown(job.folder)} (its deck run.sp, ngspice's output run.out)")
    print(f"sign-off: `signoff run {config}` judges every row at every corner; only its last line, "
          f"SIGNOFF PASS, signs the block off")
    return 0


# --- the quad's demo --------------------------------------------------------------------------------------

def demo(design: Path, bench: Path, build: Path) -> int:
    """The quad on both kits at the typical corner: each figure of the loop bench with its limit where a row
    of signoff/tlquad_<kit>.toml judges it (or that no row does), its value and met or missed, the operating
    point, the run folders and the command that signs the quad off. The configurations and the pending list
    are read before ngspice runs. Exit 0 when the bench ran, a missed row included (a finding, printed)."""
    keys = pending_keys()
    jobs, kits, specs = [], [], {}
    for name in KITS:
        kit = get_kit(name)
        config = Path("signoff") / f"tlquad_{name}.toml"
        specs[name] = (config, spec_rows(config, "loop", kit.corners[0].name) if config.is_file() else None)
        cell = write_cell(design, name, build / "demo" / name / "tlquad.spice")
        jobs.append(bench_job(bench, kit, [cell], kit.corners[0], build / "demo" / name / "run",
                              FIGURES + OP_FIGURES))
        kits.append(kit)
    results = _run(jobs)
    for kit, job, figures in zip(kits, jobs, results):
        config, rows = specs[kit.name]
        # `or 0.0` writes a rounded -0.0 as 0.0000
        print(f"tlquad {kit.name} tt: "
              + ", ".join(f"{k} = {round(figures[k], 4) or 0.0:.4f}" for k in FIGURES))
        print(f"  operating point: I1 = {figures['i1_na']:.4f} nA, I2 = {figures['i2_na']:.4f} nA, "
              f"gates and sources {figures['node_min_v']:.3f} to {figures['node_max_v']:.3f} V")
        if rows is None:
            print(f"  no row judges these figures: tlquad has no {kit.name} specification ({config})")
            continue
        lines, missed = judge_table(rows, figures, f"tlquad_{kit.name}", keys)
        print(f"  judged by the rows of {config} that hold at tt:")
        print("\n".join("  " + line for line in lines))
        for figure in unjudged(FIGURES, rows):
            print(f"    {figure}: no row of {config} judges it")
        print(f"  {missed} of {sum(1 for row in rows if not row.statistic)} rows missed at tt (a finding, not a "
              f"failure of the demo); sign-off: `signoff run {config}` (the layout first: make layout); only "
              f"its last line, SIGNOFF PASS, signs the quad off")
    print("run folders: " + ", ".join(_shown(job.folder) for job in jobs))
    return 0
