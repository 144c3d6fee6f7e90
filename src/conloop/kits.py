"""Kit map: one record a kit, with what conloop needs to netlist and simulate on it.

Each kit's own primitive is instantiated with its own Hdl21 parameter class, because Hdl21 7.0.0's
generic devices fall short on these kits (architecture, section 3): a generic `h.Nmos` compiles to
nfet_20v0 on SKY130, `npar` is dropped, and generic W, L are written with a `u` that the SKY130
models reject (they set `.option scale=1u` and take plain micrometres).

Mismatch on SKY130 follows `mult`, not `m`: a device written `m = 4` alone keeps one unit's sigma,
so the SKY130 map writes `mult` equal to `m` (architecture, section 3; design review R3).

The model set is the one `signoff` loads for the kit, line for line, at every process of the
specification with and without mismatch, so that conloop's own runs and the sign-off runs simulate the
same devices; tests/test_kitmap.py holds it to signoff's decks (fixtures: `make kitmap-fixtures`).
"""

from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

from . import ConloopError


@dataclass(frozen=True)
class Corner:
    """A process corner as the specification writes it: process, supply and temperature."""

    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Device:
    """One transistor that conloop extracts and sizes: its short name (the parameter file's and the
    pending list's, e.g. nfet_01v8), the model's name, and its polarity (+1 nmos, -1 pmos)."""

    short: str
    model: str
    polarity: int


@dataclass(frozen=True)
class Kit:
    """What conloop knows of one kit."""

    name: str                 # conloop's name of the kit
    signoff_kit: str          # the name `signoff` gives it
    nmos: str                 # core low-voltage devices, as the models name them
    pmos: str
    cap: str                  # MIM capacitor
    vdd: float                # nominal supply, V
    si_units: bool            # True: W, L written in metres with a suffix ('16u'); False: plain um
    mult_with_m: bool         # True: write `mult` equal to `m` (SKY130 mismatch follows `mult`)
    corners: tuple[Corner, ...] = field(default_factory=tuple)
    # (process, passive corner) pairs: the resistors and capacitors (and SG13G2's HBTs) that go with
    # each process, as the locked specification pairs them (signoff/loglpf_<kit>.limits.toml)
    passives: tuple[tuple[str, str], ...] = ()
    grid_um: float = 0.005    # the manufacturing grid: drawn W and L are multiples of it

    def format_length(self, um: float) -> str:
        """A length in the unit this kit's netlists take."""
        return f"{um:g}u" if self.si_units else f"{um:g}"

    @property
    def devices(self) -> dict[str, Device]:
        """The core low-voltage transistors by short name: the nmos, then the pmos."""
        return {dev.short: dev for dev in (
            Device(self.nmos.removeprefix("sky130_fd_pr__"), self.nmos, +1),
            Device(self.pmos.removeprefix("sky130_fd_pr__"), self.pmos, -1))}

    def device(self, short: str) -> Device:
        """A transistor by its short name; an unknown name is a clear error."""
        try:
            return self.devices[short]
        except KeyError:
            raise ConloopError(f"unknown device {short!r} on {self.name}: it has "
                               f"{', '.join(self.devices)}") from None

    def instance(self, name: str, model: str, d: str, g: str, s: str, b: str, w_um: float | str,
                 l_um: float | str, m: int | str = 1, **extra: float | str) -> str:
        """One transistor line of a deck, as this kit's models take it: SKY130's subcircuits in plain
        micrometres with `mult` equal to `m` (mismatch follows `mult`, architecture section 3), SG13G2's
        in metres with a `u` suffix and `ng = 1`. W, L and m may be numbers or `{expressions}` of a
        deck's .params (in um); extra keyword parameters are written as they are (ad, as, pd, ps)."""
        def length(value):
            if isinstance(value, str):
                return f"{{({value.strip('{}')})*1e-6}}" if self.si_units else value
            return self.format_length(value)
        words = [f"X{name}", d, g, s, b, model, f"w={length(w_um)}", f"l={length(l_um)}"]
        if self.mult_with_m:
            words += [f"m={m}", f"mult={m}"]
        else:
            words += ["ng=1", f"m={m}"]
        words += [f"{key}={value}" for key, value in extra.items()]
        return " ".join(words)

    def model_lines(self, process: str = "tt", mismatch: bool = False) -> list[str]:
        """Deck lines that load this kit's models as signoff does, for one process corner: the lines
        that signoff's run.sp holds between its title and `.option seed=` (tests/test_kitmap.py holds
        them to its decks). The passive corner goes with the process, as the specification pairs them."""
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ConloopError("PDK_ROOT is not set: the kit models live under it")
        passives = dict(self.passives)
        if process not in passives:
            raise ConloopError(f"unknown process corner {process!r}: the kit map knows "
                               f"{', '.join(passives)}, the processes of the specification")
        passive = passives[process]
        if self.name == "sky130":
            # The section tt, ss, ff (or tt_mm ...) of combined/sky130.lib.spice written out, with the
            # kit's typical passives swapped for the corner's, as signoff does.
            base = Path(pdk_root) / "sky130A/libs.tech/combined"
            if not base.is_dir():
                raise ConloopError(f"{base}: no SKY130 models under PDK_ROOT")
            cont = base / "continuous"
            rc = "nom" if passive == "typ" else passive
            rescap = "res_typical__cap_typical" if passive == "typ" else f"res_{passive}__cap_{passive}"
            return [
                f".param MC_MM_SWITCH={1 if mismatch else 0}",
                ".param MC_PR_SWITCH=0",
                ".param corner_factor=1",
                ".param process_mc_factor=1",
                ".param mismatch_factor=1",
                f".include {cont}/parameters_fet_{process}.spice",
                f".include {cont}/parameters_res_{rc}.spice",
                f".include {cont}/parameters_cap_{rc}.spice",
                f".include {cont}/models_global.spice",
                f".include {cont}/models_fet.spice",
                f".include {cont}/models_bjt.spice",
                f".include {cont}/models_diodes.spice",
                f".include {cont}/models_resistors.spice",
                f".include {cont}/models_capacitors.spice",
                f".include {base}/corners/{process}.spice",
                f".include {base}/corners/{process}/specialized_cells.spice",
                f".include {base}/rescap/{rescap}.spice",
                f".include {base}/rescap/{rescap}__lin.spice",
            ]
        base = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"  # spelt as signoff spells it
        if not Path(base).is_dir():
            raise ConloopError(f"{base}: no SG13G2 models under PDK_ROOT")
        end = "_mismatch" if mismatch else ""
        # Every device family the kit has, as signoff loads them; the diodes have no mismatch section.
        sections = [("MOSlv", f"mos_{process}{end}"), ("MOShv", f"mos_{process}{end}"),
                    ("RES", f"res_{passive}{end}"), ("CAP", f"cap_{passive}{end}"),
                    ("HBT", f"hbt_{passive}{end}"), ("DIO", f"dio_{process}")]
        return ([f".lib {base}/corner{family}.lib {section}" for family, section in sections]
                + [f".include {base}/sg13g2_bondpad.lib"])

    def init_lines(self) -> list[str]:
        """ngspice .spiceinit lines the kit needs, as signoff runs it: SKY130 in HSPICE compatibility
        mode (`hsa`; with ngspice's default tolerances the loop bench's swing figure moved by about 0.04
        points without it, and not at all with the bench's own tolerances); SG13G2 with every OSDI
        model of the kit's osdi folder, in name order."""
        if self.name == "sky130":
            return ["set ngbehavior=hsa"]
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ConloopError("PDK_ROOT is not set: the kit models live under it")
        osdi = sorted(Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise ConloopError(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi: no OSDI models under PDK_ROOT")
        return [f"osdi {path}" for path in osdi]


def _corners(vdd: float) -> tuple[Corner, ...]:
    """The five corners of the specification: tt, and ss, ff at -40 and 85 C with supply -+10%."""
    lo, hi = round(vdd * 0.9, 4), round(vdd * 1.1, 4)
    return (
        Corner("tt", "tt", vdd, 27),
        Corner("ss_hot", "ss", lo, 85),
        Corner("ss_cold", "ss", lo, -40),
        Corner("ff_hot", "ff", hi, 85),
        Corner("ff_cold", "ff", hi, -40),
    )


KITS: dict[str, Kit] = {
    "sky130": Kit(
        name="sky130",
        signoff_kit="sky130",
        nmos="sky130_fd_pr__nfet_01v8",
        pmos="sky130_fd_pr__pfet_01v8",
        cap="sky130_fd_pr__cap_mim_m3_1",
        vdd=1.8,
        si_units=False,
        mult_with_m=True,
        corners=_corners(1.8),
        passives=(("tt", "typ"), ("ss", "high"), ("ff", "low")),
    ),
    "sg13g2": Kit(
        name="sg13g2",
        signoff_kit="ihp-sg13g2",
        nmos="sg13_lv_nmos",
        pmos="sg13_lv_pmos",
        cap="cap_cmim",
        vdd=1.2,
        si_units=True,
        mult_with_m=False,
        corners=_corners(1.2),
        passives=(("tt", "typ"), ("ss", "wcs"), ("ff", "bcs")),
    ),
}


def get_kit(name: str) -> Kit:
    """The kit record by conloop's name; an unknown name is a clear error."""
    try:
        return KITS[name]
    except KeyError:
        raise ConloopError(
            f"unknown kit {name!r}: conloop knows {', '.join(sorted(KITS))}; name one of them") from None
