"""The kit and the devices that Epitas draws with."""

import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"


@dataclass(frozen=True)
class Mos:
    kind: str           # nmos or pmos
    model: str          # the kit's subcircuit
    inner: str          # the PSP instance inside it, for @n.x<name>.<inner>[...]
    sign: float         # +1 for NMOS, -1 for PMOS

    def probe(self, instance, quantity):
        """The ngspice vector of one operating-point quantity of an instance of this model."""
        return f"@n.{instance}.{self.inner}[{quantity}]"


MOS = {
    "nmos": Mos("nmos", "sg13_hv_nmos", "nsg13_hv_nmos", 1.0),
    "pmos": Mos("pmos", "sg13_hv_pmos", "nsg13_hv_pmos", -1.0),
}
BY_MODEL = {mos.model: mos for mos in MOS.values()}

PASSIVES = {"resistor": "rppd", "capacitor": "cap_cmim"}

# Role in spec/cfd.yaml -> model name
DEVICES = {**{kind: mos.model for kind, mos in MOS.items()}, **PASSIVES}


# rppd unit resistor, after the kit's rppd subcircuit and res_rppd card (resistors_mod.lib) with
# no bends: R = rsh l / (w + WIDTH_GAIN) + 2 HEAD / w, and tc1 on the body
RPPD = "rppd"
RPPD_WIDTH_GAIN_UM = 0.011          # weff = w + 0.006 um in the subcircuit, and about 0.005 um more
                                    # from the card (fitted to op at w = 0.5 um, 2 to 20 um long)
RPPD_HEAD_OHM_UM = 35.0             # rzspec, one head
RPPD_TC1 = 170e-6                   # per K, from 27 C
RPPD_TNOM = 27.0
SHEET = re.compile(r"^\s*\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)\s*$", re.IGNORECASE)


def section_param(corner_lib, section, pattern):
    """The text of the parameter that pattern matches inside one .lib section, or None."""
    current = None
    for line in Path(corner_lib).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".lib":
            current = fields[1].lower()
            continue
        match = pattern.match(line)
        if match and current == section:
            return match.group(1)
    return None


def rppd_sheet(res, corner_lib):
    """Sheet resistance (ohm/sq) of rppd in one section (typ, bcs, wcs) of the kit's cornerRES.lib."""
    value = section_param(corner_lib, f"res_{res}", SHEET)
    if value is None:
        raise ValueError(f"{corner_lib}: no rsh_rppd in section res_{res}")
    return float(value)


def rppd_resistance(width, length, sheet, temp=RPPD_TNOM):
    """Resistance (ohm) of one straight rppd unit, width and length in um."""
    body = sheet * length / (width + RPPD_WIDTH_GAIN_UM) * (1 + RPPD_TC1 * (temp - RPPD_TNOM))
    return body + 2 * RPPD_HEAD_OHM_UM / width


def rppd_length(resistance, width, sheet):
    """Body length (um) of a straight rppd unit of the given resistance at 27 C."""
    body = resistance - 2 * RPPD_HEAD_OHM_UM / width
    if body <= 0:
        raise ValueError(f"{resistance:g} ohm is below the heads of a {width:g} um rppd")
    return body * (width + RPPD_WIDTH_GAIN_UM) / sheet


# cap_cmim, after the kit's cap_cmim subcircuit and cmim_core card (capacitors_mod.lib):
# C = carea w l + CJSW 2 (w + l) with w and l in um, and TC1, TC2 from 27 C
CMIM = "cap_cmim"
CMIM_PERIMETER_F_UM = 40e-18
CMIM_TC1 = 3.6e-6
CMIM_TC2 = 2e-9
CMIM_TNOM = 27.0
CMIM_SIDE_UM = (2.0, 30.0)         # least and greatest side that the kit's Magic generator draws
CAREA = re.compile(r"^\s*\.param\s+cap_carea\s*=\s*(\S+)\s*$", re.IGNORECASE)


def cmim_area(cap, corner_lib):
    """Area capacitance (F/um^2) of cap_cmim in one section (typ, bcs, wcs) of cornerCAP.lib."""
    text = section_param(corner_lib, f"cap_{cap}", CAREA)
    if text is None:
        raise ValueError(f"{corner_lib}: no cap_carea in section cap_{cap}")
    value = 1.0
    try:
        for factor in text.split("*"):
            value *= float(factor)
    except ValueError:
        raise ValueError(f"{corner_lib}: cap_carea {text!r} in section cap_{cap} is not a "
                         f"product of numbers") from None
    return value


def cmim_capacitance(width, length, area, temp=CMIM_TNOM):
    """Capacitance (F) of one cap_cmim unit, width and length in um."""
    rise = temp - CMIM_TNOM
    plate = area * width * length + CMIM_PERIMETER_F_UM * 2 * (width + length)
    return plate * (1 + CMIM_TC1 * rise + CMIM_TC2 * rise * rise)
