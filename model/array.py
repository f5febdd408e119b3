"""Split capacitor array"""
from dataclasses import dataclass

import numpy as np

UNIT = 24.6e-15
UNIT_SIGMA = 0.0025
LSB_PARASITIC = 4e-15
TOP_PARASITIC = 24e-15

# The kit's cap_cmim model carries no plate parasitic, so the bridge's
# bottom-plate parasitic is an estimate, taken as 5 % of the bridge.
BRIDGE_PLATE_FRACTION = 0.05

# Switched groups in decision order, then the dummy
GROUPS = ("M16", "M8", "M4", "M2", "M1", "L8", "L4", "L2", "L1")
MSB_SECTION = ("M16", "M8", "M4", "M2", "M1")
LSB_SECTION = ("L8", "L4", "L2", "L1", "dummy")
UNITS = {"M16": 16, "M8": 8, "M4": 4, "M2": 2, "M1": 1,
         "L8": 8, "L4": 4, "L2": 2, "L1": 1, "dummy": 1}


class Network:
    """Capacitors between named nodes, some of which float.

    Every node that is not floating is driven by a source (a bottom-plate
    driver, VREF or ground). The floating nodes keep their charge, so a change
    of the driven voltages moves them by the solution of the charge balance.
    """

    def __init__(self, capacitors, floating):
        capacitors = list(capacitors)
        if not capacitors:
            raise ValueError("a network needs capacitors")
        nodes = {node for first, second, _ in capacitors for node in (first, second)}
        missing = [node for node in floating if node not in nodes]
        if missing:
            raise ValueError(f"floating node {', '.join(missing)} has no capacitor")
        self.floating = tuple(floating)
        self.driven = tuple(sorted(nodes - set(self.floating)))
        order = self.floating + self.driven
        index = {node: position for position, node in enumerate(order)}

        # build the capacitance matrix
        matrix = np.zeros((len(order), len(order)))
        for first, second, capacitance in capacitors:
            if not np.isfinite(capacitance) or capacitance < 0:
                raise ValueError(f"capacitor {first}-{second}: {capacitance} F")
            if first == second:
                raise ValueError(f"capacitor {first}-{second} is shorted")
            one, other = index[first], index[second]
            matrix[one, one] += capacitance
            matrix[other, other] += capacitance
            matrix[one, other] -= capacitance
            matrix[other, one] -= capacitance
        self.matrix = matrix
        self.index = index

        # solve the floating nodes once for every driven node
        count = len(self.floating)
        self._floating_floating = matrix[:count, :count]
        self._floating_driven = matrix[:count, count:]
        self._driven_floating = matrix[count:, :count]
        self._driven_driven = matrix[count:, count:]
        try:
            self.response = -np.linalg.solve(self._floating_floating, self._floating_driven)
        except np.linalg.LinAlgError:
            raise ValueError("a floating node has no capacitance to a driven node") from None
        if not np.all(np.isfinite(self.response)):
            raise ValueError("a floating node has no capacitance to a driven node")

    def driven_index(self, node):
        if node not in self.driven:
            raise ValueError(f"{node} is not a driven node")
        return self.driven.index(node)

    def response_of(self, floating, driven):
        """Voltage step of a floating node per volt on a driven node."""
        return self.response[self.floating.index(floating), self.driven_index(driven)]

    def capacitance(self, node):
        """Total capacitance at a node, every other node held."""
        return self.matrix[self.index[node], self.index[node]]

    def floating_change(self, driven_change):
        """Floating-node steps for driven-node steps, both along the last axis."""
        return np.asarray(driven_change, dtype=float) @ self.response.T

    def charge_into(self, driven_change, connected):
        """Charge that flows into the driven nodes marked connected.

        A node connected to a source after the step takes its whole charge
        change from that source, whatever drove it before.
        """
        driven_change = np.asarray(driven_change, dtype=float)
        floating_change = self.floating_change(driven_change)
        charge = driven_change @ self._driven_driven.T + floating_change @ self._driven_floating.T
        return np.sum(charge * connected, axis=-1)


@dataclass(eq=False)
class Side:
    """One side of the array: unit capacitances of every group, bridge and parasitics (F)."""

    units: dict
    bridge: float
    bridge_plate: float
    lsb_parasitic: float
    top_parasitic: float

    def __post_init__(self):
        missing = [group for group in UNITS if group not in self.units]
        if missing:
            raise ValueError(f"no units for {', '.join(missing)}")
        self.units = {group: np.atleast_1d(np.asarray(values, dtype=float))
                      for group, values in self.units.items()}
        for group, values in self.units.items():
            if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ValueError(f"group {group}: unit capacitances must be positive")
        for name in ("bridge", "bridge_plate", "lsb_parasitic", "top_parasitic"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0 or (name == "bridge" and value == 0):
                raise ValueError(f"{name}: {value} F")

    def group_capacitance(self, group):
        return float(np.sum(self.units[group]))

    def network(self):
        # connect both sections, the dummy and the bridge
        capacitors = [("top", group, self.group_capacitance(group)) for group in MSB_SECTION]
        capacitors += [("lsb", group, self.group_capacitance(group)) for group in LSB_SECTION[:-1]]
        capacitors.append(("lsb", "vref", self.group_capacitance("dummy")))
        capacitors.append(("top", "lsb", self.bridge))

        # place the bridge's bottom plate on the MSB node
        capacitors.append(("top", "ground", self.bridge_plate))

        # add the node parasitics
        capacitors.append(("lsb", "ground", self.lsb_parasitic))
        capacitors.append(("top", "ground", self.top_parasitic))
        return Network(capacitors, floating=("top", "lsb"))

    def weights(self):
        """Top-plate step per volt of bottom-plate step of each switched group."""
        network = self.network()
        return np.array([network.response_of("top", group) for group in GROUPS])

    def sampled_capacitance(self):
        """Top-plate capacitance while tracking.

        The LSB node is held at VREF by its reset switch while the input is
        tracked, so the whole bridge holds input charge.
        """
        return self.network().capacitance("top")

    def scaled(self, factor):
        if not np.isfinite(factor) or factor <= 0:
            raise ValueError(f"scale factor {factor}")
        return Side({group: values * factor for group, values in self.units.items()},
                    self.bridge * factor, self.bridge_plate * factor,
                    self.lsb_parasitic * factor, self.top_parasitic * factor)


@dataclass(eq=False)
class Array:
    positive: Side
    negative: Side

    def sampled_capacitance(self):
        """Mean of both sides' sampled capacitance (F)."""
        return 0.5 * (self.positive.sampled_capacitance() + self.negative.sampled_capacitance())

    def scaled_to(self, sampled_capacitance):
        """Both sides scaled alike so that their mean sampled capacitance is the one given."""
        if not np.isfinite(sampled_capacitance) or sampled_capacitance <= 0:
            raise ValueError(f"sampled capacitance {sampled_capacitance} F")
        factor = sampled_capacitance / self.sampled_capacitance()
        return Array(self.positive.scaled(factor), self.negative.scaled(factor))


def bridge_for(unit=UNIT, lsb_parasitic=LSB_PARASITIC):
    """Bridge that gives the LSB section exactly 1/16 of an MSB unit."""
    section = sum(UNITS[group] for group in LSB_SECTION)
    return (section * unit + lsb_parasitic) / (section - 1)


def design_side(unit=UNIT, lsb_parasitic=LSB_PARASITIC, top_parasitic=TOP_PARASITIC,
                bridge_plate_fraction=BRIDGE_PLATE_FRACTION):
    bridge = bridge_for(unit, lsb_parasitic)
    units = {group: np.full(count, unit) for group, count in UNITS.items()}
    return Side(units, bridge, bridge_plate_fraction * bridge, lsb_parasitic, top_parasitic)


def drawn_side(generator, unit_sigma=UNIT_SIGMA, unit=UNIT, lsb_parasitic=LSB_PARASITIC,
               top_parasitic=TOP_PARASITIC, bridge_plate_fraction=BRIDGE_PLATE_FRACTION):
    """Side with its own mismatch draw for every unit and for the bridge.

    The bridge is one capacitor of larger area, so its relative sigma is the
    unit's scaled by the square root of the area ratio.
    """
    if not np.isfinite(unit_sigma) or unit_sigma < 0:
        raise ValueError(f"unit sigma {unit_sigma}")
    units = {group: unit * (1 + unit_sigma * generator.standard_normal(count))
             for group, count in UNITS.items()}
    nominal = bridge_for(unit, lsb_parasitic)
    bridge_sigma = unit_sigma * np.sqrt(unit / nominal)
    bridge = nominal * (1 + bridge_sigma * generator.standard_normal())
    return Side(units, bridge, bridge_plate_fraction * nominal, lsb_parasitic, top_parasitic)


def design_array(**options):
    return Array(design_side(**options), design_side(**options))


def drawn_array(generator, unit_sigma=UNIT_SIGMA, **options):
    """Both sides drawn from one seeded numpy Generator, P first."""
    positive = drawn_side(generator, unit_sigma, **options)
    negative = drawn_side(generator, unit_sigma, **options)
    return Array(positive, negative)
