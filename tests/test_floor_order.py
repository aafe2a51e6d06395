"""Channel track order beside supply followers"""

import pytest

from echolattice.blocks.wlr_ota import SUPPLY_FOLLOWERS
from echolattice.prim.floor import _riser_rank, _shielded_order

SUPPLIES = ("VDD", "VSS")
HIGH = ("VDD", "VDD#edge")
HALVES = [
    ["IB", "PG", "PM1", "VS", "OUT", "VDD", "VSS"],
    ["IB", "VCN", "D1"],
    ["PG", "OUT", "VDD"],
    ["PM1", "VSS", "D1"],
    ["VS", "OUT", "VDD"],
    ["VCN", "D1", "VSS"],
    ["IB", "PG", "VDD"],
    ["PM1"],
    ["VDD", "VSS", "OUT"],
]
SUPPLIES_WITHOUT_OTHERS = [["VDD", "VSS"], ["IB", "VDD", "VSS"], ["PG", "VSS"]]


def orders(nets):
    """The half as given and reversed, so that no result rests on the input order."""
    return [list(nets), list(reversed(nets))]


def cases(halves, marks=()):
    return [pytest.param(order, id="-".join(order), marks=marks) for half in halves for order in orders(half)]


def lower_order(nets):
    order, _ = _shielded_order(nets, SUPPLY_FOLLOWERS, SUPPLIES, upper=False)
    print(f"{nets} -> {order}")
    return order


@pytest.mark.parametrize("nets", cases(HALVES + SUPPLIES_WITHOUT_OTHERS))
def test_followers_beside_high_supply(nets):
    order = lower_order(nets)

    # Followers sit together in one group, so a follower may touch another
    for i, net in enumerate(order):
        if net not in SUPPLY_FOLLOWERS:
            continue
        for neighbour in order[max(i - 1, 0):i] + order[i + 1:i + 2]:
            assert neighbour in HIGH or neighbour in SUPPLY_FOLLOWERS, f"{net} lies beside {neighbour}"
        assert 0 < i < len(order) - 1, f"{net} lies at the edge of the half"


@pytest.mark.parametrize("nets", cases(HALVES + SUPPLIES_WITHOUT_OTHERS))
def test_low_supply_parts_high_supply(nets):
    order = lower_order(nets)
    others = [i for i, net in enumerate(order) if net not in SUPPLY_FOLLOWERS + SUPPLIES + HIGH]
    highs = [i for i, net in enumerate(order) if net in HIGH]
    for i in others:
        for j in highs:
            between = order[min(i, j) + 1:max(i, j)]
            assert "VSS" in between, f"nothing parts {order[i]} from {order[j]}"


@pytest.mark.parametrize("nets", cases(HALVES + SUPPLIES_WITHOUT_OTHERS))
def test_upper_half_reversed(nets):
    lower, lower_shields = _shielded_order(nets, SUPPLY_FOLLOWERS, SUPPLIES, upper=False)
    upper, upper_shields = _shielded_order(nets, SUPPLY_FOLLOWERS, SUPPLIES, upper=True)
    print(f"{nets}: lower {lower}, upper {upper}")
    assert upper == lower[::-1]
    assert sorted(upper_shields) == sorted(lower_shields)


@pytest.mark.parametrize("nets", cases(HALVES) + cases(SUPPLIES_WITHOUT_OTHERS))
def test_every_net_keeps_a_track(nets):
    order, shields = _shielded_order(nets, SUPPLY_FOLLOWERS, SUPPLIES, upper=False)
    print(f"{nets} -> {order}, shields {shields}")
    assert len(order) == len(set(order))
    assert sorted(set(nets)) == sorted(name for name in order if name not in shields)


@pytest.mark.parametrize("ports", [
    ("VDD", "VSS", "INP", "INN", "OUT", "IB"),
    ("OUT", "INN", "IB", "INP", "VSS", "VDD"),
])
def test_riser_rank(ports):
    nets = ["X9", "OUT", "VSS", "PG", "INN", "IB", "A1", "VDD", "NB", "INP"]
    expected = ["NB", "PG", "IB", "VDD", "VSS"] + [port for port in ports if port in ("INP", "INN", "OUT")] + ["A1", "X9"]
    for given in orders(nets):
        ranked = sorted(given, key=lambda net: _riser_rank(net, ports, SUPPLY_FOLLOWERS, SUPPLIES))
        print(f"ports {ports}: {given} -> {ranked}")
        assert ranked == expected
