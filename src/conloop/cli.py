"""conloop's command line.

    conloop demo                      the main job: netlist the 1 kHz filter for SKY130 from the committed files,
                                      run its ac bench at tt, print each figure with its limit, value and verdict
    conloop demo --cell tlquad        netlist tlquad for both kits, run its loop bench at tt, the same table
    conloop netlist DESIGN.toml --kit K [-o OUT]
    conloop extract --kit K [--device NAME] [--reduced] [--out DIR] [--workers N]
    conloop size LOOP.toml --kit K [-o DESIGN.toml] [--no-write]
    conloop synth FILTER.toml --kit K [--no-write]
                                      the filter's loops, sizes, bias and predictions (src/conloop/synth.py)
    conloop theory                    the thesis's tanh-stage figures (3.3.1, 3.3.2) beside the project's

The demo is src/conloop/demo.py's.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import ConloopError
from .demo import demo, demo_loglpf
from .generate import write_cell
from .kits import KITS, get_kit

# --- the parser -------------------------------------------------------------------------------------------

def _parser() -> argparse.ArgumentParser:
    kits = ", ".join(sorted(KITS))
    raw = argparse.RawDescriptionHelpFormatter
    parser = argparse.ArgumentParser(prog="conloop", formatter_class=raw, description=(
        "conloop sizes weak-inversion MOS translinear loops and netlists the log-domain filter for the kits "
        f"it knows: {kits}."))
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("size", help=f"size a loop from its equation: conloop size LOOP.toml --kit {{{kits}}}")
    sub.add_parser("synth", help=f"synthesise the filter for a kit: conloop synth FILTER.toml --kit {{{kits}}}")
    p_demo = sub.add_parser(
        "demo", formatter_class=raw,
        help="the filter for sky130 at tt: each figure with its limit, value and met or missed",
        description=(
            "Netlist a cell from the committed files into build/demo/, run its bench with ngspice at the typical\n"
            "corner, and print each figure with its limit (the sign-off configuration's rows), its value and met\n"
            "or missed, a missed row with its line on signoff/pending; then the run folder and the command that\n"
            "signs the cell off. Every input is checked before ngspice runs.\n"
            "  --cell loglpf (default): the 1 kHz filter on sky130 (designs/loglpf.toml, filters/loglpf_circuit.toml,\n"
            "    predict/loglpf_sky130.toml and .spice), its ac bench (benches/loglpf_ac.sp), a few seconds of ngspice;\n"
            f"  --cell tlquad: the quad on each kit ({kits}), its loop bench.\n"
            "Exit 0 when the bench ran, a missed row included (a finding, printed); 1 when an input is refused\n"
            "or ngspice fails (its first error line and the run folder are printed)."))
    p_demo.add_argument("--cell", choices=("loglpf", "tlquad"), default="loglpf",
                        help="the cell to run (default: loglpf)")
    p_demo.add_argument("--design", default="designs/tlquad.toml",
                        help="the quad's design, with --cell tlquad (default: designs/tlquad.toml)")
    p_demo.add_argument("--bench", default="benches/tlquad_loop.sp",
                        help="the quad's bench, with --cell tlquad (default: benches/tlquad_loop.sp)")
    devices = "; ".join(f"{kit.name}: {', '.join(kit.devices)}" for kit in KITS.values())
    p_ext = sub.add_parser("extract", formatter_class=raw,
                           help="extract each device's weak-inversion parameters",
                           description="Measure each core device of a kit with ngspice and write its weak-inversion "
                                       "parameter file\n(OUT/KIT/<device>.toml); nothing is written unless every "
                                       "device's runs succeed.")
    p_ext.add_argument("--kit", required=True, help=f"the kit, one of {kits} (required)")
    p_ext.add_argument("--device", help=f"one device by its short name ({devices}; default: every device of the kit)")
    p_ext.add_argument("--reduced", action="store_true", help="the small extraction that CI runs (default: the full one)")
    p_ext.add_argument("--out", default="kits", help="folder of the parameter files (default: kits)")
    p_ext.add_argument("--work", default="build/extract", help="folder of the runs (default: build/extract)")
    p_ext.add_argument("--workers", type=int, help="parallel ngspice runs (default: all cores)")
    p_net = sub.add_parser("netlist", formatter_class=raw, help="netlist a design for a kit",
                           description=(
                               "Netlist the cell a design file is named after: designs/tlquad.toml (the quad) or\n"
                               "designs/loglpf.toml (the filter, with filters/loglpf_circuit.toml). A loop of one's\n"
                               "own, sized by conloop size, cannot be netlisted yet. The file is written whole or\n"
                               "not at all."))
    p_net.add_argument("design", help="the design file: designs/tlquad.toml or designs/loglpf.toml")
    p_net.add_argument("--kit", required=True, help=f"the kit, one of {kits} (required)")
    p_net.add_argument("-o", "--out", help="the netlist to write (default: cells/KIT/<design's name>.spice); the "
                                           "filter's _loads.toml, _bench.spice and _loops.toml go beside it")
    # issue 9: the tanh-stage figures; non-zero exit when a judged figure misses its tolerance
    sub.add_parser("theory", help="print the thesis's tanh-stage figures beside the project's")
    return parser


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["size"]:                       # the sizer parses its own arguments
        from .size import main as size_main

        return size_main(argv[1:])
    if argv[:1] == ["synth"]:                      # so does the synthesis
        from .synth import main as synth_main

        return synth_main(argv[1:])
    args = _parser().parse_args(argv)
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
        get_kit(args.kit)                          # an unknown kit is refused first, before the default path
        out = args.out or f"cells/{args.kit}/{Path(args.design).stem}.spice"
        write_cell(args.design, args.kit, out)
        print(out)
        return 0
    except ConloopError as err:
        print(f"conloop: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
