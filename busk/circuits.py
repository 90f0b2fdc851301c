"""Slice circuits in Hdl21."""

from dataclasses import dataclass

import hdl21 as h
from sky130_hdl21.pdk_data import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
LENGTH = 0.15
MIN_WIDTH = 0.42

# Output stage finger sizes
OUT_NFET_WIDTH = 0.65
OUT_PFET_WIDTH = 1.0

# Clock driver stages: fingers, nfet width, pfet width. The clkb_pre and
# CLKB nfets are wider than the CLK nfets to line CLKB's edges up with CLK,
# which lags by the pass gate. CLK's rise follows ckb through the pass
# gate's nfets alone, while CLKB's fall waits for clkb_pre to rise, so the
# CLK pull-ups are narrower than CLKB's to meet CLKB's fall. The pass gate's
# gates are split between VGND and VPWR, so its two widths must leave
# 1.075 um between the diffusions.
DRIVER_INPUT = (2, 0.65, 1.0)
DRIVER_CLKB_PRE = (2, 0.65, 1.0)
DRIVER_CLKB = (5, 0.65, 1.0)
DRIVER_PASS = (4, 0.42, 0.6)
DRIVER_CLK = (6, 0.5, 0.88)

# Data path widths of the sdff. The mux pull-ups and both latch inverters
# are widened for setup and CLK to Q; the clocked devices stay at the
# minimum, because their gates are the clock load.
SDFF_WIDTHS = {
    "mux_pfet": 1.0,
    "mux_nfet": 0.5,
    "master_nfet": 0.6,
    "master_pfet": 1.0,
    "slave_nfet": 0.6,
    "slave_pfet": 1.0,
}


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Slice:
    kind: str
    drives: tuple
    ports: tuple
    function: str
    outputs: tuple


SLICES = {
    "sdff": Slice("sdff", (1, 2), ("D", "SI", "SE", "CLK", "CLKB", "Q", "VPWR", "VGND"), "SE ? SI : D", ("Q",)),
    "clkdrv": Slice("clkdrv", (None,), ("CK", "CLK", "CLKB", "VPWR", "VGND"), "CLK = CK, CLKB = !CK", ("CLK", "CLKB")),
    "endcap": Slice("endcap", (None,), ("VPWR", "VGND"), "", ()),
}


def cell_name(kind: str, drive) -> str:
    return f"busk_{kind}" if drive is None else f"busk_{kind}_{drive}"


def nfet(width: float):
    return NMOS_1p8V_STD(MosParams(w=width, l=LENGTH))


def pfet(width: float):
    return PMOS_1p8V_HIGH(MosParams(w=width, l=LENGTH))


def _ports(module, names):
    for name in names:
        module.add(h.Port(name=name))


def _inverter(module, prefix, gate, out, fingers=1, nwidth=MIN_WIDTH, pwidth=MIN_WIDTH):
    for finger in range(fingers):
        tag = f"{prefix}{finger}" if fingers > 1 else prefix
        module.add(pfet(pwidth)(d=out, g=gate, s=module.VPWR, b=module.VPWR), name=f"mp_{tag}")
        module.add(nfet(nwidth)(d=out, g=gate, s=module.VGND, b=module.VGND), name=f"mn_{tag}")


def _transmission_gate(module, prefix, left, right, ngate, pgate, fingers=1, nwidth=MIN_WIDTH, pwidth=MIN_WIDTH):
    for finger in range(fingers):
        tag = f"{prefix}{finger}" if fingers > 1 else prefix
        module.add(pfet(pwidth)(d=right, g=pgate, s=left, b=module.VPWR), name=f"mp_{tag}")
        module.add(nfet(nwidth)(d=right, g=ngate, s=left, b=module.VGND), name=f"mn_{tag}")


def _stage(module, kind, prefix, source, out, size, **gates):
    fingers, nwidth, pwidth = size
    kind(module, prefix, source, out, fingers=fingers, nwidth=nwidth, pwidth=pwidth, **gates)


def _clocked_inverter(module, prefix, gate, out, ngate, pgate):
    inner_p = module.add(h.Signal(name=f"{prefix}_p"))
    inner_n = module.add(h.Signal(name=f"{prefix}_n"))
    module.add(pfet(MIN_WIDTH)(d=inner_p, g=gate, s=module.VPWR, b=module.VPWR), name=f"mp_{prefix}_d")
    module.add(pfet(MIN_WIDTH)(d=out, g=pgate, s=inner_p, b=module.VPWR), name=f"mp_{prefix}_c")
    module.add(nfet(MIN_WIDTH)(d=inner_n, g=gate, s=module.VGND, b=module.VGND), name=f"mn_{prefix}_d")
    module.add(nfet(MIN_WIDTH)(d=out, g=ngate, s=inner_n, b=module.VGND), name=f"mn_{prefix}_c")


def sdff(drive: int) -> h.Module:
    """Mux-scan flop: master transparent while CLK is low, slave while CLK is high."""
    slice_ = SLICES["sdff"]
    if drive not in slice_.drives:
        raise CircuitError(f"sdff has no drive X{drive}")
    module = h.Module(name=cell_name("sdff", drive))
    _ports(module, slice_.ports)
    for name in ("seb", "mb", "m1", "m2", "s1", "s2", "mux_p0", "mux_p1", "mux_n0", "mux_n1"):
        module.add(h.Signal(name=name))
    m = module

    # Invert scan enable locally
    _inverter(m, "seb", m.SE, m.seb)

    # Select D or SI, inverting
    widths = SDFF_WIDTHS
    wide_p, wide_n = widths["mux_pfet"], widths["mux_nfet"]
    m.add(pfet(wide_p)(d=m.mux_p0, g=m.SE, s=m.VPWR, b=m.VPWR), name="mp_mux_se")
    m.add(pfet(wide_p)(d=m.mb, g=m.D, s=m.mux_p0, b=m.VPWR), name="mp_mux_d")
    m.add(pfet(wide_p)(d=m.mb, g=m.SI, s=m.mux_p1, b=m.VPWR), name="mp_mux_si")
    m.add(pfet(wide_p)(d=m.mux_p1, g=m.seb, s=m.VPWR, b=m.VPWR), name="mp_mux_seb")
    m.add(nfet(wide_n)(d=m.mux_n0, g=m.seb, s=m.VGND, b=m.VGND), name="mn_mux_seb")
    m.add(nfet(wide_n)(d=m.mb, g=m.D, s=m.mux_n0, b=m.VGND), name="mn_mux_d")
    m.add(nfet(wide_n)(d=m.mb, g=m.SI, s=m.mux_n1, b=m.VGND), name="mn_mux_si")
    m.add(nfet(wide_n)(d=m.mux_n1, g=m.SE, s=m.VGND, b=m.VGND), name="mn_mux_se")

    # Master latch
    _transmission_gate(m, "master_in", m.mb, m.m1, ngate=m.CLKB, pgate=m.CLK)
    _clocked_inverter(m, "master_fb", m.m2, m.m1, ngate=m.CLK, pgate=m.CLKB)
    _inverter(m, "master", m.m1, m.m2, nwidth=widths["master_nfet"], pwidth=widths["master_pfet"])

    # Slave latch
    _transmission_gate(m, "slave_in", m.m2, m.s1, ngate=m.CLK, pgate=m.CLKB)
    _inverter(m, "slave", m.s1, m.s2, nwidth=widths["slave_nfet"], pwidth=widths["slave_pfet"])
    _clocked_inverter(m, "slave_fb", m.s2, m.s1, ngate=m.CLKB, pgate=m.CLK)

    # Output stage
    _inverter(m, "out", m.s2, m.Q, fingers=drive, nwidth=OUT_NFET_WIDTH, pwidth=OUT_PFET_WIDTH)
    return module


def clkdrv(drive=None) -> h.Module:
    """Column clock driver: CK is regenerated once, then split into two matched branches."""
    if drive is not None:
        raise CircuitError(f"clkdrv has no drive X{drive}")
    module = h.Module(name=cell_name("clkdrv", None))
    _ports(module, SLICES["clkdrv"].ports)
    for name in ("ckb", "clkb_pre", "clk_pre"):
        module.add(h.Signal(name=name))
    m = module

    # Regenerate the CK edge
    _stage(m, _inverter, "in", m.CK, m.ckb, DRIVER_INPUT)

    # Inverting branch to CLKB
    _stage(m, _inverter, "clkb_pre", m.ckb, m.clkb_pre, DRIVER_CLKB_PRE)
    _stage(m, _inverter, "clkb", m.clkb_pre, m.CLKB, DRIVER_CLKB)

    # Always-on pass gate in place of the inverting stage on the CLK branch
    _stage(m, _transmission_gate, "clk_pass", m.ckb, m.clk_pre, DRIVER_PASS, ngate=m.VPWR, pgate=m.VGND)
    _stage(m, _inverter, "clk", m.clk_pre, m.CLK, DRIVER_CLK)
    return module


def endcap(drive=None) -> h.Module:
    """Column end: taps, rails and spines, and no device."""
    if drive is not None:
        raise CircuitError(f"endcap has no drive X{drive}")
    module = h.Module(name=cell_name("endcap", None))
    _ports(module, SLICES["endcap"].ports)
    return module


BUILDERS = {"sdff": sdff, "clkdrv": clkdrv, "endcap": endcap}


def build(kind: str, drive=None) -> h.Module:
    if kind not in BUILDERS:
        raise CircuitError(f"unknown slice '{kind}'")
    return BUILDERS[kind](drive)
