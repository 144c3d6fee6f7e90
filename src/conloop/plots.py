"""The pictures of doc/extraction.md, drawn from the extraction's own data (make plots, after make extract):

- doc/img/extraction_id_n.png: I_D and the slope factor n = I_D / (gm U_T) against V_GS, at the reference
  geometry W = L = 10 um, V_DS = 0.5 V, V_SB = 0, 27 C, for the four devices: the sweep that the
  extraction ran (build/extract/<kit>/<device>/weak/body/sweep.txt, its first device). Weak inversion is
  the straight part of log I_D, where n is least and flattest (the thesis, section 5.3).
- doc/img/extraction_pelgrom.png: the sigma of the threshold (mV) against 1/sqrt(W L) for each device,
  from the parameter files' [pelgrom.areas], with the fitted line A_VT / sqrt(W L) (Pelgrom).
Both are generated and committed with this generator; each names the run of its data in its title.
matplotlib is the project's optional `plot` dependency (pip install '.[plot]').
"""

from __future__ import annotations

import sys
import tomllib
from pathlib import Path

import numpy as np

from . import ConloopError
from .kits import KITS
from .spice import read_table
from .weak import clean_sweep

DEVICES = [(kit, short) for kit in ("sky130", "sg13g2") for short in KITS[kit].devices]


def _params(root: Path, kit: str, short: str) -> dict:
    path = root / "kits" / kit / f"{short}.toml"
    if not path.is_file():
        raise ConloopError(f"{path}: no parameter file; run make extract first")
    return tomllib.loads(path.read_text())


def reference_sweep(root: Path, kit: str, short: str):
    """V_GS, I_D and n of the reference device (W = L = 10 um, V_SB = 0) from the extraction's run folder."""
    folder = root / "build/extract" / kit / short / "weak" / "body"
    names = tuple(f"{q}_{k}" for k in range(1, 5) for q in ("id", "gm"))
    table = read_table(folder / "sweep.txt", names)
    pol = KITS[kit].devices[short].polarity
    sweep = clean_sweep(pol * np.array(table["scale"]), table["id_1"], table["gm_1"], where=str(folder))
    return sweep.vgs, sweep.id, sweep.n_slope


def draw(root: Path = Path(".")) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = root / "doc" / "img"
    out.mkdir(parents=True, exist_ok=True)
    records = {(kit, short): _params(root, kit, short) for kit, short in DEVICES}
    dates = sorted({rec["run"]["date"][:10] for rec in records.values()})

    fig, (ax_i, ax_n) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for kit, short in DEVICES:
        vgs, i_d, n = reference_sweep(root, kit, short)
        label = f"{kit} {short}"
        ax_i.semilogy(vgs, i_d, label=label)
        keep = n < 4
        ax_n.plot(vgs[keep], n[keep], label=label)
    ax_i.set_ylabel("I_D (A)")
    ax_i.set_title(f"W = L = 10 um, |V_DS| = 0.5 V, 27 C (make extract, {', '.join(dates)})", fontsize=9)
    ax_i.legend(fontsize=7)
    ax_i.grid(True, which="both", alpha=0.3)
    ax_n.set_ylabel("n = I_D / (gm U_T)")
    ax_n.set_xlabel("|V_GS| (V)")
    ax_n.set_ylim(1, 3.5)
    ax_n.grid(True, alpha=0.3)
    fig.tight_layout()
    id_png = out / "extraction_id_n.png"
    fig.savefig(id_png, dpi=80)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 4))
    for kit, short in DEVICES:
        rec = records[(kit, short)]["pelgrom"]
        x = np.array(rec["areas"]["inv_sqrt_wl_per_um"])
        line = ax.plot(x, rec["areas"]["sigma_vt_mv"], "o", label=f"{kit} {short}: A_VT = {rec['a_vt_mv_um']:.2f} mV um")
        xs = np.linspace(0, x.max() * 1.05, 20)
        ax.plot(xs, rec["a_vt_mv_um"] * xs, "-", color=line[0].get_color(), alpha=0.6)
    ax.set_xlabel("1 / sqrt(W L) (1/um)")
    ax.set_ylabel("sigma(V_T) (mV)")
    ax.set_title(f"40 seeds, 16 devices an area a seed (make extract, {', '.join(dates)})", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    mc_png = out / "extraction_pelgrom.png"
    fig.savefig(mc_png, dpi=80)
    plt.close(fig)
    return [id_png, mc_png]


def main() -> int:
    try:
        for path in draw(Path(".")):
            print(path)
    except ConloopError as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
