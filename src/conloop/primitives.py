"""Each kit's own devices as Hdl21 instances: the transistors and the MIM that the generators place.

Both generators take their devices from here: the quad (generate.py) its nfets, the filter (loglpf.py) its
nfets and pfets in three flavours and its MIM units. Hdl21 7.0.0 falls short on these kits (architecture,
section 3), and this module meets each pitfall:
  (a) a generic h.Nmos compiles to nfet_20v0 on SKY130: each kit's own primitive is instantiated;
  (b) `npar` is dropped: no parameter relies on it;
  (c) generic W, L are written with `u`: SKY130 gets plain micrometres through its own parameter
      class, SG13G2 gets SI lengths with a `u` suffix through IhpMosParams;
  (e) sky130_hdl21's MIM writes its multiplier as `mf`, which the kit's subcircuit does not have, so
      ngspice takes one unit and says nothing: the SKY130 MIM is this module's own external module with
      `m` and `mult` (mismatch follows `mult`, as for the fets; kits.py).
Pitfall (d), compile changes a module in place, is the generators' own: each builds its module afresh.
Tests on the emitted text hold each of these (tests/test_generate.py, tests/test_loglpf.py).
"""

from __future__ import annotations

from . import ConloopError
from .kits import Kit

# the transistor flavours: the kit's core device (lv), its low-threshold core device (lvt: SKY130's
# nfet_01v8_lvt, pfet_01v8_lvt) or its thick-oxide device (hv: SG13G2's sg13_hv_nmos, sg13_hv_pmos)
FLAVOR_KITS = {"lv": ("sky130", "sg13g2"), "lvt": ("sky130",), "hv": ("sg13g2",)}
FLAVOR_WORDS = {"lv": "core", "lvt": "low-threshold", "hv": "thick-oxide"}


def transistor(kit: Kit, device: str, w_um: float, l_um: float, count: int, flavor: str = "lv"):
    """The kit's own transistor, `count` units of W x L (um), with its own parameter class; `device` is
    nmos or pmos, `flavor` one of FLAVOR_KITS where the kit has it."""
    if flavor not in FLAVOR_KITS:
        raise ConloopError(f"unknown device flavour {flavor!r}: the kit maps have {', '.join(FLAVOR_KITS)}")
    if kit.name not in FLAVOR_KITS[flavor]:
        raise ConloopError(f"{kit.name}: no {FLAVOR_WORDS[flavor]} device ({flavor}) in the kit map; "
                           f"{' and '.join(FLAVOR_KITS[flavor])} has one")
    nmos = device == "nmos"
    if kit.name == "sky130":
        import sky130_hdl21 as pdk

        if flavor == "lvt":
            mod = pdk.primitives.NMOS_1p8V_LOW if nmos else pdk.primitives.PMOS_1p8V_LOW
        else:
            mod = pdk.primitives.NMOS_1p8V_STD if nmos else pdk.primitives.PMOS_1p8V_STD
        return mod(pdk.Sky130MosParams(w=w_um, l=l_um, m=count, mult=count if kit.mult_with_m else 1))
    if kit.name == "sg13g2":
        import ihp_hdl21 as pdk
        from hdl21.prefix import µ

        if flavor == "hv":
            mod = pdk.primitives.HV_NMOS if nmos else pdk.primitives.HV_PMOS
            return mod(pdk.IhpMosHvParams(w=w_um * µ, l=l_um * µ, m=count))
        mod = pdk.primitives.LV_NMOS if nmos else pdk.primitives.LV_PMOS
        return mod(pdk.IhpMosParams(w=w_um * µ, l=l_um * µ, m=count))
    raise ConloopError(f"no primitive for kit {kit.name!r}")  # pragma: no cover - get_kit refuses other names first


def sky130_mim():
    """sky130_fd_pr__cap_mim_m3_1 with w, l (plain um), m and mult (pitfall e above): the external module
    and its parameter class."""
    import hdl21 as h

    @h.paramclass
    class MimParams:
        w = h.Param(dtype=float, desc="width, um")
        l = h.Param(dtype=float, desc="length, um")
        m = h.Param(dtype=int, desc="units in parallel")
        mult = h.Param(dtype=int, desc="units for mismatch, equal to m")

    return h.ExternalModule(name="sky130_fd_pr__cap_mim_m3_1", desc="SKY130 MIM, m3 to capm",
                            port_list=[h.Inout(name="c0"), h.Inout(name="c1")], paramtype=MimParams), MimParams


def mim(kit: Kit, side_um: float, count: int, cache: dict):
    """The kit's MIM, `count` square units of side_um, and its (top, bottom) port names; one external
    module a netlist (cache)."""
    if kit.name == "sky130":
        if "mim" not in cache:
            cache["mim"] = sky130_mim()
        mod, params = cache["mim"]
        return mod(params(w=side_um, l=side_um, m=count, mult=count)), ("c0", "c1")
    if kit.name == "sg13g2":
        import ihp_hdl21 as pdk
        from hdl21.prefix import µ

        return pdk.primitives.CAP_CMIM(pdk.IhpCapParams(w=side_um * µ, l=side_um * µ, m=count)), ("p", "n")
    raise ConloopError(f"no MIM for kit {kit.name!r}")  # pragma: no cover - get_kit refuses other names first
