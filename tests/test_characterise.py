import pytest

from epitas.characterise import TRIP_DEVICES, hand_tau, inner_model, net_capacitance, parse_value
from epitas.spec import SpecError

NETLIST = """* extracted
c1 out vss 1.5f
c2 qb out 0.5f
C3 n1 vss 2f
c4 out vss 1e-15
"""


def test_net_capacitance_sums_every_capacitor_on_the_net():
    assert net_capacitance(NETLIST, "out") == pytest.approx(3.0e-15)
    assert net_capacitance(NETLIST, "qb") == pytest.approx(0.5e-15)
    assert net_capacitance(NETLIST, "missing") == 0.0


def test_values_with_suffixes():
    assert parse_value("2.5f") == pytest.approx(2.5e-15)
    assert parse_value("1e-15") == pytest.approx(1e-15)
    assert parse_value("3p") == pytest.approx(3e-12)


def test_garbled_value_fails():
    with pytest.raises(SpecError):
        parse_value("fF")


def trip_values(gm_n=4e-4, gm_p=1e-4):
    values = {}
    names = {name for group in TRIP_DEVICES.values() for name in group}
    for name in names:
        prefix = f"@n.x4.x{name}.{inner_model(name)}"
        values.update({f"{prefix}[gm]": gm_p if inner_model(name).endswith("pmos") else gm_n,
                       f"{prefix}[gds]": 0.0, f"{prefix}[cgg]": 2e-15, f"{prefix}[cgsol]": 0.5e-15,
                       f"{prefix}[cgdol]": 0.5e-15, f"{prefix}[cjd]": 1e-15})
    return values


def test_hand_tau_is_capacitance_over_gm():
    tau, capacitance, gain = hand_tau(trip_values(), 1e-15)
    # two gates at 3 fF, three drains at 1.5 fF and 1 fF of wiring
    assert capacitance == pytest.approx(11.5e-15)
    assert gain == pytest.approx(5e-4)
    assert tau == pytest.approx(23e-12)


def test_hand_tau_falls_with_more_gm_in_either_device():
    base, _, _ = hand_tau(trip_values(), 0.0)
    assert hand_tau(trip_values(gm_n=8e-4), 0.0)[0] < base
    assert hand_tau(trip_values(gm_p=4e-4), 0.0)[0] < base


def test_hand_tau_needs_every_value():
    values = trip_values()
    values.pop(f"@n.x4.xm20.{inner_model('m20')}[cjd]")
    with pytest.raises(SpecError):
        hand_tau(values, 0.0)
