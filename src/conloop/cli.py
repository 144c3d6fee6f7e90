"""conloop's command line.

    conloop demo                      the main job: netlist the 1 kHz filter for SKY130 from the committed files,
                                      run its ac bench at tt, print the predicted cutoff beside the simulated
    conloop demo --cell tlquad        netlist tlquad for both kits, run its loop bench at tt, print err_pct
    conloop netlist DESIGN.toml --kit K [-o OUT]
    conloop extract --kit K [--device NAME] [--reduced] [--out DIR] [--workers N]
    conloop size LOOP.toml --kit K [-o DESIGN.toml] [--no-write]
    conloop synth FILTER.toml --kit K [--no-write]
                                      the filter's loops, sizes, bias and predictions (src/conloop/synth.py)
    conloop theory                    the thesis's tanh-stage figures (3.3.1, 3.3.2) beside the project's
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import ConloopError
from .bench import bench_job
from .generate import write_cell
from .kits import KITS, get_kit
from .spice import run_many

FIGURES = ("err_pct", "swing_err_pct", "swing_full_err_pct")
# the bench's operating-point check: it prints these only when I1, I2 and every node hold
OP_FIGURES = ("i1_na", "i2_na", "node_min_v", "node_max_v")


# the ac bench's figures that the demo prints (benches/loglpf_ac.sp)
LOGLPF_FIGURES = ("fc_hz", "fc_300_hz", "fc_3k_hz", "gain_db", "peak_db", "atten_10fc_db")


def demo_loglpf(build: Path, kit_name: str = "sky130") -> int:
    """The main job on its embedded default: the 1 kHz filter for SKY130, netlisted from the committed
    design and circuit files, its ac bench at the typical corner, and the predicted cutoffs beside it."""
    import tomllib

    from .loglpf import read_bias

    kit = get_kit(kit_name)
    folder = build / "demo" / f"loglpf_{kit_name}"
    cell = write_cell("designs/loglpf.toml", kit_name, folder / "loglpf.spice")
    cells = [cell, Path(f"predict/loglpf_{kit_name}.spice"), folder / "loglpf_bench.spice"]
    job = bench_job(Path("benches/loglpf_ac.sp"), kit, cells, kit.corners[0], folder / "run", LOGLPF_FIGURES)
    figures = run_many([job])[0]
    pred = tomllib.loads(Path(f"predict/loglpf_{kit_name}.toml").read_text())
    bias = read_bias(kit_name)
    print(f"loglpf {kit_name} tt, ac bench at the predicted bias (ibias 300 Hz / 1 kHz / 3 kHz: "
          f"{bias['300']:.4g} / {bias['1k']:.4g} / {bias['3k']:.4g} nA at 27 C):")
    targets = {"fc_300_hz": 300.0, "fc_hz": pred["predict"]["fc_1k_hz"], "fc_3k_hz": 3000.0}
    for name, want in targets.items():
        got = figures[name]
        print(f"  {name}: predicted {want:.5g} Hz, simulated {got:.5g} Hz ({100 * (got / want - 1):+.1f} %)")
    print(f"  gain_db = {figures['gain_db']:.4f}   peak_db = {figures['peak_db']:.3f}   "
          f"atten_10fc_db = {figures['atten_10fc_db']:.2f}")
    return 0


def demo(design: Path, bench: Path, build: Path) -> int:
    """The quad on both kits at the typical corner."""
    jobs, kits = [], []
    for name in KITS:
        kit = get_kit(name)
        cell = write_cell(design, name, build / "demo" / name / "tlquad.spice")
        jobs.append(bench_job(bench, kit, [cell], kit.corners[0], build / "demo" / name / "run",
                              FIGURES + OP_FIGURES))
        kits.append(kit)
    results = run_many(jobs)
    for kit, figures in zip(kits, results):
        # `or 0.0` writes a rounded -0.0 as 0.0000
        print(f"tlquad {kit.name} tt: "
              + ", ".join(f"{k} = {round(figures[k], 4) or 0.0:.4f}" for k in FIGURES))
        print(f"  operating point: I1 = {figures['i1_na']:.4f} nA, I2 = {figures['i2_na']:.4f} nA, "
              f"gates and sources {figures['node_min_v']:.3f} to {figures['node_max_v']:.3f} V")
    return 0


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["size"]:                       # the sizer parses its own arguments
        from .size import main as size_main

        return size_main(argv[1:])
    if argv[:1] == ["synth"]:                      # so does the synthesis
        from .synth import main as synth_main

        return synth_main(argv[1:])
    parser = argparse.ArgumentParser(prog="conloop")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("size", help="size a loop from its equation: conloop size LOOP.toml --kit K")
    sub.add_parser("synth", help="synthesise the filter for a kit: conloop synth FILTER.toml --kit K")
    p_demo = sub.add_parser("demo", help="the filter for SKY130 at tt: predicted against simulated cutoff")
    p_demo.add_argument("--cell", choices=("loglpf", "tlquad"), default="loglpf")
    p_demo.add_argument("--design", default="designs/tlquad.toml", help="the quad's design (--cell tlquad)")
    p_demo.add_argument("--bench", default="benches/tlquad_loop.sp", help="the quad's bench (--cell tlquad)")
    p_ext = sub.add_parser("extract", help="extract each device's weak-inversion parameters")
    p_ext.add_argument("--kit", required=True)
    p_ext.add_argument("--device", help="one device by its short name (default: every device of the kit)")
    p_ext.add_argument("--reduced", action="store_true", help="the small extraction that CI runs")
    p_ext.add_argument("--out", default="kits", help="folder of the parameter files (default: kits)")
    p_ext.add_argument("--work", default="build/extract", help="folder of the runs")
    p_ext.add_argument("--workers", type=int, help="parallel ngspice runs (default: all cores)")
    p_net = sub.add_parser("netlist", help="netlist a design for a kit")
    p_net.add_argument("design")
    p_net.add_argument("--kit", required=True)
    p_net.add_argument("-o", "--out")
    # issue 9: the tanh-stage figures; non-zero exit when a judged figure misses its tolerance
    sub.add_parser("theory", help="print the thesis's tanh-stage figures beside the project's")
    args = parser.parse_args(argv)
    try:
        if args.command == "theory":
            from .theory import main as theory_main

            return theory_main()
        if args.command == "demo":
            if args.cell == "loglpf":
                return demo_loglpf(Path.cwd() / "build")
            return demo(Path(args.design), Path(args.bench), Path.cwd() / "build")
        if args.command == "extract":
            from .extract import extract

            words = ["conloop extract", "--kit", args.kit] + (["--device", args.device] if args.device else []) \
                + (["--reduced"] if args.reduced else [])
            for path in extract(args.kit, args.device, Path(args.out), Path(args.work), not args.reduced,
                                args.workers, " ".join(words), Path.cwd()):
                print(path)
            return 0
        out = args.out or f"cells/{args.kit}/{Path(args.design).stem}.spice"
        write_cell(args.design, args.kit, out)
        print(out)
        return 0
    except ConloopError as err:
        print(f"conloop: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
