import copy

import pytest

from jigstack import device as dev
from jigstack import leakage, stacks
from jigstack.kit import Kit, Subcircuit
from jigstack.stacks import SolveError, switch_levels
from single_state import solve
from transistors import NMOS, PMOS, stack_model, transistor

VDD = 1.2


@pytest.fixture(scope="module")
def kit():
    return Kit()


def model(device, terms=True):
    return stack_model(device.geometry, terms)


def mos(name, drain, gate, source, kind, w=0.74e-6):
    bulk = "VSS" if kind == NMOS else "VDD"
    return transistor(name, drain, gate, source, bulk, kind, w=w)


def inverter():
    return Subcircuit("inverter", ["Y", "A", "VDD", "VSS"], [
        transistor("XN0", "Y", "A", "VSS", "VSS", NMOS, w=5.92e-6, ng=8, ad=1.125e-12, as_=1.347e-12, pd=8.96e-6,
                 ps=1.104e-05),
        transistor("XP0", "Y", "A", "VDD", "VDD", PMOS, w=8.96e-6, ng=8, ad=1.702e-12, as_=2.038e-12, pd=1.2e-5,
                 ps=1.484e-05),
    ])


def nand():
    return Subcircuit("nand", ["Y", "A", "B", "VDD", "VSS"], [
        mos("XP0", "Y", "A", "VDD", PMOS, 1.12e-6),
        mos("XP1", "Y", "B", "VDD", PMOS, 1.12e-6),
        mos("XN0", "Y", "A", "mid", NMOS),
        mos("XN1", "mid", "B", "VSS", NMOS),
    ])


def drawn(subcircuit, solution, high):
    total = 0.0
    for instance in subcircuit.devices:
        pins = (instance.drain, instance.gate, instance.source, instance.bulk)
        total += sum(current for pin, current in zip(pins, solution.currents[instance.name]) if pin in high)
    return VDD * total


# switch levels

def test_nand3_on_chain_carries_output_level(kit):
    inputs = {"VDD": True, "VSS": False, "A": True, "B": True, "C": False}
    levels = switch_levels(kit.subcircuit("sg13g2_nand3_1"), inputs)

    assert levels["Y"] is True
    assert levels["net2"] is True
    assert levels["net3"] is True


def test_nand3_node_between_off_devices_has_no_level(kit):
    inputs = {"VDD": True, "VSS": False, "A": False, "B": True, "C": False}
    levels = switch_levels(kit.subcircuit("sg13g2_nand3_1"), inputs)

    assert levels["Y"] is True
    assert levels.get("net2") is None
    assert levels.get("net3") is None


@pytest.mark.parametrize("level", [False, True])
def test_buffer_resolves_stage_by_stage(kit, level):
    levels = switch_levels(kit.subcircuit("sg13g2_buf_1"), {"VDD": True, "VSS": False, "A": level})

    assert levels["net1"] is (not level)
    assert levels["X"] is level


def test_short_between_rails_fails():
    subcircuit = Subcircuit("short", ["Y", "A", "B", "VDD", "VSS"], [
        mos("XP0", "Y", "A", "VDD", PMOS),
        mos("XN0", "Y", "B", "VSS", NMOS),
    ])
    devices = [model(instance) for instance in subcircuit.devices]

    with pytest.raises(SolveError, match="XN0 shorts the rails"):
        solve(subcircuit, devices, {"A": False, "B": True}, VDD, 25.0)


# node solution

@pytest.mark.parametrize("level", [False, True])
def test_inverter_power_is_current_drawn_from_high_nodes(level):
    subcircuit = inverter()
    devices = [model(instance) for instance in subcircuit.devices]

    solution = solve(subcircuit, devices, {"A": level}, VDD, 25.0)

    high = {"VDD", "A"} if level else {"VDD"}
    assert solution.power > 0
    assert solution.power == pytest.approx(drawn(subcircuit, solution, high), rel=1e-12)
    assert solution.supply_power == pytest.approx(drawn(subcircuit, solution, {"VDD"}), rel=1e-12)
    assert solution.input_power == pytest.approx(drawn(subcircuit, solution, high - {"VDD"}), rel=1e-12, abs=0.0)


@pytest.mark.parametrize("level, rail", [(False, VDD), (True, 0.0)])
def test_inverter_output_sits_at_rail(level, rail):
    subcircuit = inverter()
    devices = [model(instance) for instance in subcircuit.devices]

    solution = solve(subcircuit, devices, {"A": level}, VDD, 25.0)

    assert solution.voltages["Y"] == pytest.approx(rail, abs=3e-3)


def test_off_stack_node_balances_channel_currents():
    # drop the gate and junction terms, so that the two channel currents
    # alone must meet at the node
    subcircuit = nand()
    devices = [model(instance, terms=False) for instance in subcircuit.devices]

    solution = solve(subcircuit, devices, {"A": False, "B": False}, VDD, 25.0)

    voltage = dict(solution.voltages, VDD=VDD, VSS=0.0, A=0.0, B=0.0)
    upper, lower = (
        device.channel_current(
            voltage[instance.gate] - voltage[instance.source],
            voltage[instance.drain] - voltage[instance.source],
            voltage[instance.source] - voltage[instance.bulk],
            25.0,
        )
        for instance, device in zip(subcircuit.devices[2:], devices[2:])
    )
    assert 0.0 < voltage["mid"] < 0.3
    assert upper > 0
    assert upper == pytest.approx(lower, rel=1e-6)


def test_iteration_limit_fails_loudly(monkeypatch):
    subcircuit = nand()
    devices = [model(instance) for instance in subcircuit.devices]
    assert solve(subcircuit, devices, {"A": False, "B": False}, VDD, 25.0).iterations > 1

    monkeypatch.setattr(stacks, "MAX_ITERATIONS", 1)

    with pytest.raises(SolveError, match="no solution in 1 iterations"):
        solve(subcircuit, devices, {"A": False, "B": False}, VDD, 25.0)


@pytest.mark.parametrize(("vector", "depth"), [
    ({"A": False, "B": False, "C": False}, 3),
    ({"A": True, "B": True, "C": False}, 1),
    ({"A": False, "B": True, "C": True}, 1),
    ({"A": True, "B": True, "C": True}, 1),
])
def test_stack_depth_of_nand3(vector, depth):
    subcircuit = Kit().subcircuit("sg13g2_nand3_1")
    levels = switch_levels(subcircuit, {"VDD": True, "VSS": False, **vector})
    assert stacks.stack_depth(subcircuit, levels, "Y") == depth


def parallel_paths(order):
    # Y reaches VSS through two off devices in series, or through one
    long = [mos("XN0", "Y", "A", "mid", NMOS), mos("XN1", "mid", "A", "VSS", NMOS)]
    short = [mos("XN2", "Y", "A", "VSS", NMOS)]
    pull = [mos("XP0", "Y", "A", "VDD", PMOS)]
    devices = long + short if order else short + long
    return Subcircuit("paths", ["Y", "A", "VDD", "VSS"], devices + pull)


@pytest.mark.parametrize("order", [True, False])
def test_stack_depth_takes_the_shortest_path_in_either_order(order):
    subcircuit = parallel_paths(order)
    levels = switch_levels(subcircuit, {"VDD": True, "VSS": False, "A": False})
    assert stacks.stack_depth(subcircuit, levels, "Y") == 1


def test_node_between_off_devices_at_a_rail_settles_on_the_junction_kink(kit):
    # with the threshold's temperature term negated, net5 of the mux sits at
    # the supply between two off PMOS devices, on the kink of their junction
    # currents at zero bias; a one-sided probe across the kink sent Newton
    # back and forth by 40 nV until the iteration limit
    models = copy.deepcopy(dev.load("ss"))
    for device in models.devices.values():
        device.threshold.kappa = -device.threshold.kappa
    subcircuit = kit.subcircuit("sg13g2_mux2_1")

    solution = solve(subcircuit, leakage.cell_devices(models, subcircuit), {"A0": False, "A1": True, "S": False},
                     1.08, 150.0)

    assert solution.voltages["net5"] == pytest.approx(1.08, abs=1e-6)
