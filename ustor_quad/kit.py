import os
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
DBU_UM = 0.001


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT_NAME
    if not path.is_dir():
        raise KitError(f"no {KIT_NAME} under PDK_ROOT ({root})")
    return path


def kit_file(relative: str) -> Path:
    path = pdk_root() / relative
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


# LAYERS
@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int = 0

    def pin(self) -> "Layer":
        return Layer(self.name + ".pin", self.number, 2)

    def text(self) -> "Layer":
        return Layer(self.name + ".text", self.number, 25)


ACTIV = Layer("Activ", 1)
GATPOLY = Layer("GatPoly", 5)
CONT = Layer("Cont", 6)
METAL1 = Layer("Metal1", 8)
VIA1 = Layer("Via1", 19)
METAL2 = Layer("Metal2", 10)
VIA2 = Layer("Via2", 29)
METAL3 = Layer("Metal3", 30)
VIA3 = Layer("Via3", 49)
METAL4 = Layer("Metal4", 50)
VIA4 = Layer("Via4", 66)
METAL5 = Layer("Metal5", 67)
TOPVIA1 = Layer("TopVia1", 125)
TOPMETAL1 = Layer("TopMetal1", 126)
TOPVIA2 = Layer("TopVia2", 133)
TOPMETAL2 = Layer("TopMetal2", 134)
MIM = Layer("MIM", 36)
VMIM = Layer("Vmim", 129)
PSD = Layer("pSD", 14)
NWELL = Layer("NWell", 31)
TRANS = Layer("TRANS", 26)  # the outline the npn13G2 PCell draws around each transistor

METALS = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2)
LEF_NAMES = {layer.name: layer.name for layer in METALS}


# VIA RULES
@dataclass(frozen=True)
class ViaRule:
    cut: Layer
    below: Layer
    above: Layer
    size: float
    space: float
    enclosure_below: float
    enclosure_above: float


VIA_RULES = (
    ViaRule(VIA1, METAL1, METAL2, 0.19, 0.29, 0.05, 0.05),
    ViaRule(VIA2, METAL2, METAL3, 0.19, 0.29, 0.05, 0.05),
    ViaRule(VIA3, METAL3, METAL4, 0.19, 0.29, 0.05, 0.05),
    ViaRule(VIA4, METAL4, METAL5, 0.19, 0.29, 0.05, 0.05),
    ViaRule(TOPVIA1, METAL5, TOPMETAL1, 0.42, 0.42, 0.10, 0.42),
    ViaRule(TOPVIA2, TOPMETAL1, TOPMETAL2, 0.90, 1.06, 0.50, 0.50),
)

# Cont from diffusion or gate poly up to Metal1; drawn with the same filler as a via
CONT_ACTIV = ViaRule(CONT, ACTIV, METAL1, 0.16, 0.18, 0.07, 0.05)
CONT_POLY = ViaRule(CONT, GATPOLY, METAL1, 0.16, 0.18, 0.07, 0.05)

# WIDTH AND SPACE RULES (um)
MIN_WIDTH = {
    "Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
    "TopMetal1": 1.64, "TopMetal2": 2.0,
}
MIN_SPACE = {
    "Metal1": 0.6, "Metal2": 0.6, "Metal3": 0.6, "Metal4": 0.6, "Metal5": 0.6,  # wide-metal spacing
    "TopMetal1": 1.64, "TopMetal2": 2.0,
}
MAX_SOLID_WIDTH = 30.0  # Slt.c: wider metal needs slits
MIM_MIN_SIDE = 1.14
MIM_SPACE = 0.6
MIM_BOTTOM_ENCLOSURE = 0.6
MIM_MAX_AREA = 5625.0
RPPD_MIN_WIDTH = 0.5
RPPD_MIN_LENGTH = 0.5

# DEVICE FACTS USED BY THE MODELS
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18
RPPD_SHEET_OHM = 260.0
RPPD_CONTACT_OHM_M = 35e-6
RPPD_WIDTH_OFFSET_UM = 0.006


def cmim_capacitance(width_um: float, length_um: float) -> float:
    return (CMIM_AREA_F_PER_UM2 * width_um * length_um
            + CMIM_PERIMETER_F_PER_UM * 2.0 * (width_um + length_um))


def rppd_resistance(width_um: float, length_um: float) -> float:
    effective_width = width_um + RPPD_WIDTH_OFFSET_UM
    contacts = 2.0 * RPPD_CONTACT_OHM_M / (width_um * 1e-6)
    return RPPD_SHEET_OHM * length_um / effective_width + contacts


def snap(value_um: float, grid_um: float = 0.005) -> float:
    return round(round(value_um / grid_um) * grid_um, 6)

# METAL SHEET RESISTANCE TEMPERATURE COEFFICIENTS (1/K)
# First-order coefficients TC1RSMET1 to TC1RSTM2 of the SG13G2 Process Specification, section 2.13,
# referred to T0 = 300 K, which we take as 27 C (ngspice's default TNOM).
METAL_TNOM_C = 27.0
METAL_SHEET_TC1 = {
    "Metal1": 3400e-6,
    "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
    "TopMetal1": 3700e-6,
    "TopMetal2": 3800e-6,
}
