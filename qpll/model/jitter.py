"""Output jitter from the noise sources."""

import io
import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

from qpll.model.fit import Fit, NoiseSource
from qpll.model.linear import Loop, loop_after_trim

LOW_HZ = 10e3
HIGH_HZ = 75e6
POINTS_PER_DECADE = 200
PLOT_TITLE = "estimate from simulated sensitivities and device noise (model)"


class JitterError(ValueError):
    pass


@dataclass(frozen=True)
class Share:
    name: str
    block: str
    kind: str
    rms_s: float
    variance_pct: float


@dataclass(frozen=True)
class Budget:
    total_s: float
    shares: tuple[Share, ...]
    frequency_hz: np.ndarray
    spectra: dict[str, np.ndarray]

    @property
    def total_spectrum(self) -> np.ndarray:
        return sum(self.spectra.values())


def integration_grid() -> np.ndarray:
    points = math.ceil(math.log10(HIGH_HZ / LOW_HZ) * POINTS_PER_DECADE) + 1
    return np.geomspace(LOW_HZ, HIGH_HZ, points)


# Banerjee, "PLL Performance, Simulation and Design": noise transfer functions of each point of injection
def transfer_squared(loop: Loop, kind: str, frequency_hz) -> np.ndarray:
    """|H(j 2 pi f)|^2 from a source's unit to the VCO phase in rad.

    vfine_voltage: v in series with R + R_out divides against C_fine, vfine = v Z_fine / (R + R_out),
                   and the VCO integrates 2 pi Kp vfine / s, which the loop rejects by 1 / (1 + G)
    prop_current:  i into vfine gives vfine = i Z_fine, then 2 pi Kp / s / (1 + G)
    int_current:   i into vint gives vint = i Z_int, then 2 pi Ki / s / (1 + G)
    vco_phase:     the loop removes G / (1 + G) of the free-running phase, leaving 1 / (1 + G)
    input_time:    tau at the PFD is 2 pi f_ref tau of reference phase, N G / (1 + G) of it reaches the VCO,
                   and N f_ref = f_vco, so phi = 2 pi f_vco tau G / (1 + G)
    output_time:   tau after the loop is 2 pi f_vco tau at the VCO's frequency, unshaped
    """
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    gain = loop.open_loop_gain(s)
    rejection = 1 / (1 + gain)
    if kind == "vfine_voltage":
        transfer = loop.fine_impedance(s) / loop.fine_resistance_ohm * 2 * np.pi * loop.kp_hz_per_v / s * rejection
    elif kind == "prop_current":
        transfer = loop.fine_impedance(s) * 2 * np.pi * loop.kp_hz_per_v / s * rejection
    elif kind == "int_current":
        transfer = loop.int_impedance(s) * 2 * np.pi * loop.ki_hz_per_v / s * rejection
    elif kind == "vco_phase":
        transfer = rejection
    elif kind == "input_time":
        transfer = 2 * np.pi * loop.vco_hz * gain * rejection
    elif kind == "output_time":
        transfer = 2 * np.pi * loop.vco_hz * np.ones_like(s)
    else:
        raise JitterError(f"no transfer for noise kind {kind!r}")
    return np.abs(transfer) ** 2


def source_psd(source: NoiseSource, frequency_hz: np.ndarray) -> np.ndarray:
    """The source's PSD on the grid, log-log between its points and linear in log f next to a zero."""
    if source.freq_hz[0] > frequency_hz[0] * (1 + 1e-9) or source.freq_hz[-1] < frequency_hz[-1] * (1 - 1e-9):
        raise JitterError(f"noise source {source.name!r} covers {source.freq_hz[0]:.3g} to "
                          f"{source.freq_hz[-1]:.3g} Hz, not the whole {frequency_hz[0]:.3g} to "
                          f"{frequency_hz[-1]:.3g} Hz")
    log_grid = np.log(frequency_hz)
    log_points = np.log(source.freq_hz)
    positive = source.psd > 0
    log_psd = np.where(positive, np.log(np.where(positive, source.psd, 1.0)), np.nan)
    logarithmic = np.exp(np.interp(log_grid, log_points, log_psd))
    linear = np.interp(log_grid, log_points, source.psd)
    return np.where(np.isfinite(logarithmic), logarithmic, linear)


def phase_noise(loop: Loop, sources, frequency_hz: np.ndarray) -> dict[str, np.ndarray]:
    """S_phi at the VCO, rad^2/Hz single-sided, of each source."""
    return {source.name: source_psd(source, frequency_hz) * transfer_squared(loop, source.kind, frequency_hz)
            for source in sources}


def jitter_budget(loop: Loop, sources) -> Budget:
    """jitter = sqrt(integral of S_phi from 10 kHz to 75 MHz) / (2 pi f_vco), in total and by source."""
    sources = tuple(sources)
    if not sources:
        raise JitterError("no noise sources")
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise JitterError("two noise sources share a name")
    frequency_hz = integration_grid()
    spectra = phase_noise(loop, sources, frequency_hz)
    variances = {name: float(trapezoid(spectrum, frequency_hz)) for name, spectrum in spectra.items()}
    total = sum(variances.values())
    if not total > 0 or not math.isfinite(total):
        raise JitterError(f"the sources integrate to {total} rad^2")
    to_seconds = 1 / (2 * np.pi * loop.vco_hz)
    shares = tuple(Share(source.name, source.block, source.kind, math.sqrt(variances[source.name]) * to_seconds,
                         100 * variances[source.name] / total) for source in sources)
    return Budget(math.sqrt(total) * to_seconds, shares, frequency_hz, spectra)


def jitter(fit: Fit, band: int, ptrim: int) -> Budget:
    return jitter_budget(loop_after_trim(fit, band, ptrim), fit.noise)


def plot_group(share: Share) -> str:
    """The curve a source is drawn in: the oscillator's own devices together, the pumps together, the
    edges inside and outside the loop together, every other source alone."""
    if share.kind == "vco_phase" and share.block in ("qpll_vco", "qpll_coil", "qpll_vcobuf"):
        return "oscillator devices"
    if share.kind in ("prop_current", "int_current"):
        return "pumps"
    if share.kind == "input_time":
        return "refbuf, PFD, div16"
    if share.kind == "output_time":
        return "vcobuf, qdiv, qbuf edges"
    return share.name


def plot_phase_noise(path, budget: Budget, corner: str) -> None:
    """L(f) = 10 log10(S_phi / 2) at the VCO by source and in total."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    # sum the sources into a few groups, so that each curve keeps a colour of its own
    groups: dict[str, list[Share]] = {}
    for share in budget.shares:
        groups.setdefault(plot_group(share), []).append(share)

    figure, axes = plt.subplots(figsize=(7, 4.5))
    frequency = budget.frequency_hz
    for label, shares in groups.items():
        spectrum = sum(budget.spectra[share.name] for share in shares)
        rms = math.sqrt(sum(share.rms_s ** 2 for share in shares))
        shown = spectrum > 0
        axes.semilogx(frequency[shown], 10 * np.log10(spectrum[shown] / 2), linewidth=1,
                      label=f"{label} ({rms * 1e12:.3f} ps)")
    axes.semilogx(frequency, 10 * np.log10(budget.total_spectrum / 2), color="black", linewidth=1.6,
                  label=f"total ({budget.total_s * 1e12:.3f} ps rms)")
    axes.set_xlabel("offset from the VCO carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"qpll phase noise, {corner}: {PLOT_TITLE}", fontsize=9)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()

    # Store a 128-colour palette, because antialiased curves in full colour take about 80 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=128).save(path, optimize=True)
