"""Extraction: each transistor's weak-inversion parameters, from ngspice runs on the model set that
signoff loads for its kit (`Kit.model_lines`, held to signoff's decks by tests/test_kitmap.py).

    conloop extract --kit sky130|sg13g2 [--device NAME] [--reduced] [--out DIR]

writes DIR/<kit>/<device>.toml (default DIR: kits/) for each device of the kit, or the one named. The
sizer reads these files (architecture, section 5: sigma_i^2 = (A_VT / (n U_T))^2 / (W L) + A_beta^2 / (W L),
IC = I / (I_spec,sq W/L)). Two families of measurement fill them:
- conloop.weak: model bins and L range, slope factor n and specific current per square (EKV fit, the
  thesis on weak inversion), body coefficient, drain-induced shift, leakage at 85 C, diode figures;
- conloop.pelgrom: A_VT and A_beta from fixed-seed Monte Carlo of single devices at several areas.
Each returns its sections; this module adds [run] (command, date, base seed, ngspice version, the commit
of the decks and of the extraction code, cores, wall time) and [device], and writes every file only when
every measurement of every device asked for succeeded: a failed or garbled run writes nothing.
`--reduced` is the small extraction that CI runs (`make check-extract`): fewer geometries and samples.
"""

from __future__ import annotations

import datetime
import importlib
import os
import shutil
import subprocess
import time
from pathlib import Path

from . import ConloopError, __version__
from .files import write_all
from .kits import Device, Kit, get_kit
from .tomlout import dumps

FAMILIES = ("weak", "pelgrom")                 # conloop.weak, conloop.pelgrom: measure(kit, device, folder, ...)
SEED = 1                                       # the Monte Carlo's seeds are SEED, SEED + 1, ...
SOURCES = ("src/conloop/decks", "src/conloop/extract.py", "src/conloop/weak.py", "src/conloop/pelgrom.py",
           "src/conloop/kits.py", "src/conloop/spice.py")   # what the figures depend on, for [run]


def ngspice_version() -> str:
    """ngspice's own name for its version, e.g. 'ngspice-45'; a missing ngspice is a clear error."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise ConloopError("ngspice: not found on PATH")
    proc = subprocess.run([exe, "-v"], capture_output=True, text=True)
    for line in (proc.stdout + proc.stderr).splitlines():
        if "ngspice-" in line:
            return next(word for word in line.split() if word.startswith("ngspice-"))
    raise ConloopError(f"ngspice -v printed no version: {proc.stdout.strip()[:80]!r}")


def sources_commit(root: Path) -> tuple[str, bool]:
    """(commit, dirty): the last commit that touched the decks and the extraction code, and whether the
    work tree differs from it there. Outside a git checkout: ('not a git checkout', True)."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if shutil.which("git") is None or git("rev-parse", "--git-dir").returncode != 0:
        return "not a git checkout", True
    commit = git("log", "-1", "--format=%H", "--", *SOURCES).stdout.strip() or "none"
    dirty = bool(git("status", "--porcelain", "--", *SOURCES).stdout.strip())
    return commit, dirty


def measure_device(kit: Kit, device: Device, work: Path, full: bool, workers: int | None) -> dict:
    """Every family's sections for one device; a section name given twice is a fault of the code."""
    sections: dict = {}
    for family in FAMILIES:
        module = importlib.import_module(f"conloop.{family}")
        folder = work / kit.name / device.short / family
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        found = module.measure(kit, device, folder, full=full, workers=workers)
        if not isinstance(found, dict) or not found:
            raise ConloopError(f"{family}: {device.short} gave no sections")
        if clash := set(found) & set(sections):
            raise ConloopError(f"{family}: section {sorted(clash)[0]!r} is given twice")
        sections.update(found)
    return sections


def extract(kit_name: str, device: str | None = None, out: Path = Path("kits"),
            work: Path = Path("build/extract"), full: bool = True, workers: int | None = None,
            command: str = "conloop extract", root: Path = Path(".")) -> list[Path]:
    """Measure the devices and write their parameter files; nothing is written unless all succeed."""
    kit = get_kit(kit_name)
    kit.model_lines("tt")                      # PDK_ROOT and the kit's models, before any run
    devices = [kit.device(device)] if device else list(kit.devices.values())
    version = ngspice_version()
    commit, dirty = sources_commit(root)
    records = {}
    for dev in devices:
        start = time.monotonic()
        sections = measure_device(kit, dev, Path(work), full, workers)
        records[dev.short] = {
            "run": {"command": command, "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                    "seed": SEED, "mode": "full" if full else "reduced", "ngspice": version,
                    "conloop": __version__, "sources_commit": commit, "sources_dirty": dirty,
                    "sources": list(SOURCES), "cores": len(os.sched_getaffinity(0)),
                    "workers": workers or (os.cpu_count() or 1),
                    "wall_s": round(time.monotonic() - start, 1)},
            "device": {"kit": kit.name, "short": dev.short, "model": dev.model,
                       "polarity": "nmos" if dev.polarity > 0 else "pmos"},
            **sections,
        }
    # every file's text first, then all of them together (conloop.files): a record that can't be written
    # leaves every committed file as it was
    texts = {Path(out) / kit.name / f"{short}.toml": dumps(record, header=[
        f"Weak-inversion parameters of {record['device']['model']} on {kit.name}: generated by",
        f"`{command}` (src/conloop/extract.py); do not edit, remake (make extract).",
        "Units are in the keys' names; [run] names the run that made the figures."])
        for short, record in records.items()}
    return write_all(texts)


def load_params(kit_name: str, device: str, root: Path = Path("kits")) -> dict:
    """A committed parameter file, read back; a missing or garbled file is a clear error."""
    import tomllib

    path = Path(root) / kit_name / f"{device}.toml"
    if not path.is_file():
        raise ConloopError(f"{path}: no parameter file; run `conloop extract --kit {kit_name} --device {device}`")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise ConloopError(f"{path}: garbled parameter file: {err}") from None
    for section in ("run", "device", *FAMILIES):
        if section not in data:
            raise ConloopError(f"{path}: no [{section}] section")
    if data["device"].get("kit") != kit_name or data["device"].get("short") != device:
        raise ConloopError(f"{path}: holds {data['device'].get('kit')}/{data['device'].get('short')}, "
                           f"not {kit_name}/{device}")
    return data


# --- the committed files against a fresh reduced extraction (make check-extract) ---------------------

DC_TOL = 1e-4          # relative: the same decks on the same models give the same figures (6 digits kept)
MC_TOL = 0.20          # relative: 8 seeds against 40 (each sigma from over 100 samples: about 5 % error)
DC_FIGURES = (("weak", "reference", "ispec_sq_na"), ("weak", "reference", "n_wi"),
              ("weak", "reference", "vgs_ic_0p1_v"), ("weak", "lrange", "lmin_um"),
              ("weak", "lrange", "lmax_um"), ("weak", "diode", "vgs_wl1_v"),
              ("weak", "leakage", "tt", "ioff_default_pa"), ("weak", "body", "vgs_v"),
              ("weak", "temperature", "ispec_sq_na"))
MC_FIGURES = (("pelgrom", "a_vt_mv_um"), ("pelgrom", "a_i_pct_um"))


def _at(data: dict, path: tuple[str, ...]):
    for key in path:
        if not isinstance(data, dict) or key not in data:
            raise KeyError(".".join(path))
        data = data[key]
    return data


def _close(kept, fresh, tol: float) -> bool:
    """Whether a fresh figure lies within tol of the committed one, relative to the committed one."""
    if isinstance(kept, list) or isinstance(fresh, list):
        return (isinstance(kept, list) and isinstance(fresh, list) and len(kept) == len(fresh)
                and all(_close(x, y, tol) for x, y in zip(kept, fresh)))
    return abs(fresh - kept) <= tol * max(abs(kept), 1e-30)


def compare(committed: dict, fresh: dict, commit: str | None = None) -> list[str]:
    """What differs between a committed parameter file and a fresh reduced extraction of the same
    device: every dc figure both hold (the reference, the L range, the diode, leakage, the body table,
    each bin and each L of the drain-induced shift that the reduced run measured) within DC_TOL, the
    Pelgrom coefficients within MC_TOL (each relative to the committed figure); and the committed run: full, from a clean tree, and (when
    `commit` is given) from the commit that last changed the decks and the extraction code."""
    faults = []
    run = committed.get("run", {})
    if run.get("mode") != "full":
        faults.append(f"the committed file is from a {run.get('mode')!r} run, not a full one")
    if run.get("sources_dirty") is not False:
        faults.append("the committed file was made from a work tree with uncommitted changes to its sources")
    if commit is not None and run.get("sources_commit") != commit:
        faults.append(f"the committed file was made at {run.get('sources_commit')}, and the decks or the "
                      f"extraction code changed since ({commit}): remake it (make extract)")
    checks = [(path, DC_TOL) for path in DC_FIGURES] + [(path, MC_TOL) for path in MC_FIGURES]
    try:
        fresh_bins = {entry["geometry"]: entry for entry in _at(fresh, ("weak", "slope"))}
        kept_bins = {entry["geometry"]: entry for entry in _at(committed, ("weak", "slope"))}
        fresh_dibl = dict(zip(_at(fresh, ("weak", "dibl", "l_um")), _at(fresh, ("weak", "dibl", "shift_mv_per_v"))))
        kept_dibl = dict(zip(_at(committed, ("weak", "dibl", "l_um")), _at(committed, ("weak", "dibl", "shift_mv_per_v"))))
    except (KeyError, TypeError) as err:
        return faults + [f"no {err.args[0]} in one of the files"]
    if not fresh_bins or not fresh_dibl:
        faults.append("the fresh run measured no bin or no L of the drain-induced shift")
    for path, tol in checks:
        try:
            a, b = _at(committed, path), _at(fresh, path)
        except KeyError as err:
            faults.append(f"no {err.args[0]} in one of the files")
            continue
        if not _close(a, b, tol):
            faults.append(f"{'.'.join(path)}: committed {a}, fresh {b} (tolerance {tol:g})")
    for name, entry in fresh_bins.items():
        if name not in kept_bins:
            faults.append(f"weak.slope: the committed file has no geometry {name}")
            continue
        for key in ("ispec_sq_na", "n_wi"):
            if not _close(kept_bins[name][key], entry[key], DC_TOL):
                faults.append(f"weak.slope {name}.{key}: committed {kept_bins[name][key]}, fresh {entry[key]}")
    for l_um, shift in fresh_dibl.items():
        if l_um not in kept_dibl:
            faults.append(f"weak.dibl: the committed file has no L = {l_um} um")
        elif not _close(kept_dibl[l_um], shift, DC_TOL):
            faults.append(f"weak.dibl at L = {l_um} um: committed {kept_dibl[l_um]}, fresh {shift} mV/V")
    return faults


def check_main(argv: list[str] | None = None) -> int:
    """`python -m conloop.extract KIT DEVICE` (make check-extract): a reduced extraction of one device in
    build/check-extract, held against kits/KIT/DEVICE.toml."""
    import sys
    import tomllib

    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) != 2:
        print("usage: python -m conloop.extract KIT DEVICE", file=sys.stderr)
        return 2
    kit_name, device = args
    root = Path(".")
    try:
        committed = load_params(kit_name, device, root / "kits")
        path, = extract(kit_name, device, out=root / "build/check-extract/kits", work=root / "build/check-extract/runs",
                        full=False, command=f"conloop extract --kit {kit_name} --device {device} --reduced", root=root)
        fresh = tomllib.loads(path.read_text())
        commit, _ = sources_commit(root)
        faults = compare(committed, fresh, commit)
    except ConloopError as err:
        print(f"check-extract: {err}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"check-extract: {kit_name} {device}: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"check-extract: kits/{kit_name}/{device}.toml agrees with a reduced extraction ({path})")
    return 0


if __name__ == "__main__":
    raise SystemExit(check_main())
