"""Spiral coil model"""

import math
from dataclasses import dataclass

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# Coefficients K1, K2 of the modified Wheeler expression, from Simple Accurate Expressions for Planar
# Spiral Inductances, Section II
WHEELER = {"square": (2.34, 2.75), "hexagonal": (2.33, 3.82), "octagonal": (2.25, 3.55)}

# Track length of one turn as a multiple of its mean diameter
PERIMETER = {"square": 4.0, "hexagonal": 2 * math.sqrt(3.0), "octagonal": 8 * math.tan(math.pi / 8)}

# TopMetal2 over substrate on SG13G2: the kit's cross section puts the bottom of TopMetal2 11.2 um above
# the substrate and 2.8 um above TopMetal1 (the underpass), in oxide of relative permittivity 4.1.
# The substrate is taken as 50 ohm cm with the field reaching about 200 um deep under a coil of
# 150 to 300 um. These give the per-area oxide and substrate elements of the double-pi form in
# Physical Modeling of Spiral Inductors on Silicon.
OXIDE_PERMITTIVITY = 4.1
TOP_METAL_HEIGHT = 11.2e-6
UNDERPASS_GAP = 2.8e-6
SUBSTRATE_RESISTIVITY = 0.5
SUBSTRATE_DEPTH = 200e-6
SILICON_PERMITTIVITY = 11.9
OXIDE_C_PER_AREA = OXIDE_PERMITTIVITY * EPS0 / TOP_METAL_HEIGHT
SUBSTRATE_C_PER_AREA = SILICON_PERMITTIVITY * EPS0 / SUBSTRATE_DEPTH
SUBSTRATE_G_PER_AREA = 1.0 / (SUBSTRATE_RESISTIVITY * SUBSTRATE_DEPTH)
UNDERPASS_C_PER_AREA = OXIDE_PERMITTIVITY * EPS0 / UNDERPASS_GAP
Q_FREQUENCY = 4.8e9


def inner_diameter(turns: float, outer: float, width: float, spacing: float) -> float:
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    if inner <= 0:
        raise ValueError(f"coil has no hole: d_out {outer:.3g} m, {turns} turns of {width:.3g} m")
    return inner


# Modified Wheeler expression, from Simple Accurate Expressions for Planar Spiral Inductances, Section II
def wheeler_inductance(turns: float, outer: float, inner: float, shape: str = "octagonal") -> float:
    if shape not in WHEELER:
        raise ValueError(f"unknown coil shape {shape}")
    if not (math.isfinite(turns) and math.isfinite(outer) and math.isfinite(inner)):
        raise ValueError("coil dimensions must be finite")
    if not 0 < inner < outer or turns <= 0:
        raise ValueError("coil needs 0 < d_in < d_out and turns > 0")
    k1, k2 = WHEELER[shape]
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return k1 * MU0 * turns ** 2 * average / (1 + k2 * fill)


def series_resistance(inductance: float, quality: float, frequency: float = Q_FREQUENCY) -> float:
    """Series R that gives Q = 2 pi f L / R."""
    if not (inductance > 0 and quality > 0 and frequency > 0):
        raise ValueError("inductance, Q and frequency must be positive")
    return 2 * math.pi * frequency * inductance / quality


@dataclass
class Coil:
    turns: int
    outer: float
    width: float
    spacing: float
    shape: str = "octagonal"

    @property
    def inner(self) -> float:
        return inner_diameter(self.turns, self.outer, self.width, self.spacing)

    @property
    def inductance(self) -> float:
        return wheeler_inductance(self.turns, self.outer, self.inner, self.shape)

    @property
    def track_length(self) -> float:
        return self.turns * PERIMETER[self.shape] * (self.outer + self.inner) / 2

    @property
    def track_area(self) -> float:
        return self.track_length * self.width

    # Split the track's shunt as a quarter on each end node and half on the centre node
    @property
    def oxide_capacitance(self) -> float:
        return OXIDE_C_PER_AREA * self.track_area / 4

    @property
    def substrate_capacitance(self) -> float:
        return SUBSTRATE_C_PER_AREA * self.track_area / 4

    @property
    def substrate_resistance(self) -> float:
        return 1.0 / (SUBSTRATE_G_PER_AREA * self.track_area / 4)

    # Underpass overlap, one crossing a turn, as in Physical Modeling of Spiral Inductors on Silicon
    @property
    def winding_capacitance(self) -> float:
        return UNDERPASS_C_PER_AREA * max(self.turns, 1) * self.width ** 2

    def end_admittance(self, frequency: float) -> complex:
        """Admittance of one end node to the substrate: Cox in series with Rsub || Csub."""
        omega = 2 * math.pi * frequency
        substrate = 1 / self.substrate_resistance + 1j * omega * self.substrate_capacitance
        oxide = 1j * omega * self.oxide_capacitance
        return oxide * substrate / (oxide + substrate)
