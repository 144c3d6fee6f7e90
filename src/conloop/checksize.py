"""The sizer's prediction held against Monte Carlo (make check-size, after the sign-off run).

The sized quad's predicted sigma of the loop error (designs/tlquad.toml, [<kit>.sizing] sigma_pred_pct)
against the sigma of 300 fixed-seed samples of its loop bench at tt:
- SKY130, on the extracted netlist: `signoff sim signoff/tlquad_sky130.toml loop --samples 300 --corner tt`,
  whose spec/values.csv holds the row loop_error as mean -+ 3 s of its samples (statistic 3sigma), so
  s = (greatest - least) / 6;
- SG13G2, on the schematic (the quad has no SG13G2 layout yet): the project's runner, the same bench on the
  mismatch model set, seeds 1 to 300, one run a seed.
The ratio predicted / sampled must lie within 0.85 to 1.15 (issue 8; the project aims at 10 %). A missing,
garbled or short run fails; the ratio, the samples and the run are printed.
"""

from __future__ import annotations

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from . import ConloopError
from .bench import compose
from .kits import get_kit
from .spice import Job, run_many

RATIO_BOUNDS = (0.85, 1.15)
SAMPLES = 300
ROW = "loop_error"


def predicted(design: Path, kit: str) -> float:
    """The sizer's sigma of the loop error, %, for one kit of a design file."""
    try:
        data = tomllib.loads(Path(design).read_text())
        value = data[kit]["sizing"]["sigma_pred_pct"]
    except FileNotFoundError:
        raise ConloopError(f"{design}: no such design file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as err:
        raise ConloopError(f"{design}: no [{kit}.sizing] sigma_pred_pct ({err})") from None
    if not isinstance(value, (int, float)) or not value > 0:
        raise ConloopError(f"{design}: [{kit}.sizing] sigma_pred_pct = {value!r} is not a positive number")
    return float(value)


def sigma_from_values(values_csv: Path, samples: int = SAMPLES, row: str = ROW) -> tuple[float, float]:
    """(s, mean) of a 3sigma row of signoff's spec/values.csv: its two values are mean -+ 3 s."""
    path = Path(values_csv)
    if not path.is_file():
        raise ConloopError(f"{path}: no values; run `signoff sim signoff/tlquad_sky130.toml loop "
                           f"--samples {samples} --corner tt` first")
    try:
        rows = [r for r in csv.DictReader(path.open()) if r.get("row") == row]
        values = sorted(float(r["value"]) for r in rows)
    except (KeyError, ValueError, csv.Error) as err:
        raise ConloopError(f"{path}: garbled values: {err}") from None
    if len(values) != 2:
        raise ConloopError(f"{path}: row {row} has {len(values)} values, not mean -+ 3 sigma")
    where = {r["where"] for r in rows}
    if where != {f"tt, 3sigma of {samples} samples"}:
        raise ConloopError(f"{path}: row {row} is {sorted(where)}, not 'tt, 3sigma of {samples} samples'")
    if not all(math.isfinite(v) for v in values):
        raise ConloopError(f"{path}: row {row} has a value that is not finite")
    return (values[1] - values[0]) / 6, (values[1] + values[0]) / 2


def sample_sigma(values: list[float]) -> tuple[float, float]:
    """(s, mean) of samples: the sample standard deviation (n - 1)."""
    if len(values) < 2 or not all(math.isfinite(v) for v in values):
        raise ConloopError(f"sigma of {len(values)} samples, or of a value that is not finite")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)), mean


def sigma_by_runner(kit_name: str, bench: Path, cell: Path, folder: Path, samples: int = SAMPLES,
                    workers: int | None = None) -> tuple[float, float]:
    """(s, mean) of the bench's err_pct over seeds 1..samples on the kit's mismatch models at tt."""
    kit = get_kit(kit_name)
    deck = compose(Path(bench).read_text(), kit, [Path(cell)], kit.corners[0], mismatch=True)
    jobs = [Job(deck, ("err_pct",), Path(folder) / f"seed_{seed}", seed=seed, init=tuple(kit.init_lines()))
            for seed in range(1, samples + 1)]
    return sample_sigma([fig["err_pct"] for fig in run_many(jobs, workers)])


def judge(pred: float, sampled: float, bounds: tuple[float, float] = RATIO_BOUNDS) -> tuple[float, bool]:
    """(predicted / sampled, within the bounds)."""
    if not (pred > 0 and sampled > 0):
        raise ConloopError(f"predicted {pred} and sampled {sampled} sigma must both be positive")
    ratio = pred / sampled
    return ratio, bounds[0] <= ratio <= bounds[1]


def main(argv: list[str] | None = None) -> int:
    """python -m conloop.checksize [DESIGN]: both kits; SKY130's signoff sim must have run."""
    args = list(sys.argv[1:] if argv is None else argv)
    design = Path(args[0] if args else "designs/tlquad.toml")
    checks = []
    try:
        s, mean = sigma_from_values(Path("build/signoff/tlquad_sky130.sim.loop/spec/values.csv"))
        checks.append(("sky130", "extracted netlist, signoff sim ... loop --samples 300 --corner tt", s, mean))
        s, mean = sigma_by_runner("sg13g2", Path("benches/tlquad_loop.sp"), Path("cells/sg13g2/tlquad.spice"),
                                  Path("build/check-size/sg13g2"))
        checks.append(("sg13g2", "schematic, conloop's runner, seeds 1-300", s, mean))
        failed = False
        for kit, run, s, mean in checks:
            pred = predicted(design, kit)
            ratio, ok = judge(pred, s)
            failed |= not ok
            print(f"check-size: {kit}: predicted sigma {pred:.4f} %, sampled s = {s:.4f} % (mean {mean:+.4f} %, "
                  f"{SAMPLES} samples, {run}): ratio {ratio:.3f} "
                  f"{'within' if ok else 'OUTSIDE'} {RATIO_BOUNDS[0]} to {RATIO_BOUNDS[1]}")
    except ConloopError as err:
        print(f"check-size: {err}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
