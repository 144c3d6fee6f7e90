"""Benches run by conloop itself (the demo), composed the way signoff composes them.

A bench deck (benches/*.sp) names its cells and reads {vdd}; signoff supplies the models, the
temperature, the supply and the cells. Here the same parts are put in front of the deck so that the
demo runs the very deck that signoff judges, at one corner of one kit.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path
from typing import Callable

from . import ConloopError
from .kits import Corner, Kit
from .spice import Job


def compose(bench: str, kit: Kit, cells: list[Path], corner: Corner,
            mismatch: bool = False) -> str:
    """The bench with the kit's models, the corner's temperature and supply, and the cells."""
    if not bench.strip():
        raise ConloopError("empty bench deck")
    title, _, rest = bench.partition("\n")
    head = [title, f"* composed by conloop.bench: {kit.name} {corner.name}"]
    head += kit.model_lines(corner.process, mismatch=mismatch)
    head += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    for cell in cells:
        if not Path(cell).is_file():
            raise ConloopError(f"{cell}: no such cell netlist")
        head.append(f".include {Path(cell).resolve()}")
    return "\n".join(head) + "\n" + rest


def bench_job(bench_path: Path, kit: Kit, cells: list[Path], corner: Corner, folder: Path,
              figures: tuple[str, ...], seed: int = 1) -> Job:
    """A runner job for one bench at one corner."""
    if not Path(bench_path).is_file():
        raise ConloopError(f"{bench_path}: no such bench")
    deck = compose(Path(bench_path).read_text(), kit, cells, corner)
    return Job(deck=deck, figures=figures, folder=folder, seed=seed, init=tuple(kit.init_lines()))


def signoff_inputs(bench: str) -> tuple[Path, Path, Path, int]:
    """What signoff gives a command bench (`signoff help spec`, "Scripts"): the cell netlist, the header
    (models, corner, seed, the configuration's includes), the run folder and the seed, from $SIGNOFF_NETLIST,
    $SIGNOFF_HEADER, $SIGNOFF_DIR and $SIGNOFF_SEED (1 when unset). A variable not set, or a netlist or header
    that is not a file, is a ConloopError naming the bench: it runs under signoff's command bench alone."""
    missing = [v for v in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(v)]
    if missing:
        raise ConloopError(f"{', '.join(missing)} not set: the {bench} runs under signoff's command bench")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    for path in (netlist, header):
        if not path.is_file():
            raise ConloopError(f"{path}: no such file")
    return netlist, header, Path(os.environ["SIGNOFF_DIR"]), int(os.environ.get("SIGNOFF_SEED") or 1)


def signoff_deck(deck: str, header: Path, netlist: Path) -> str:
    """A deck as a command bench runs it: signoff's header (models, corner, seed, the configuration's
    includes) and the cell netlist included after the deck's title line."""
    title, _, rest = deck.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def format_figures(fig: dict[str, float]) -> str:
    """A command bench's figures, one `name = value` line each (the name carries the unit)."""
    return "\n".join(f"{name} = {value:.6g}" for name, value in fig.items())


def command_bench(prog: str, bench: str, work: Callable[[Path, Path, Path, int], dict[str, float]]) -> int:
    """A command bench's main: `work(netlist, header, run folder, seed)` on signoff's inputs
    (signoff_inputs), its figures printed one `name = value` line each, rc 0; a refusal, a missing file or a
    garbled figure is one line `prog: ...` on stderr, rc 1."""
    try:
        fig = work(*signoff_inputs(bench))
    except (ConloopError, OSError, ValueError) as err:
        print(f"{prog}: {err}", file=sys.stderr)
        return 1
    print(format_figures(fig))
    return 0
