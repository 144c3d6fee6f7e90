"""Benches run by conloop itself (the demo), composed the way signoff composes them.

A bench deck (benches/*.sp) names its cells and reads {vdd}; signoff supplies the models, the
temperature, the supply and the cells. Here the same parts are put in front of the deck so that the
demo runs the very deck that signoff judges, at one corner of one kit.
"""

from __future__ import annotations

from pathlib import Path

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
