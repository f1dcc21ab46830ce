"""The kit and the devices that Epitas draws with."""

from dataclasses import dataclass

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
