import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23  # J/K
TEMPERATURE_K = 300.0
ACCURACY_BITS = 10  # V_LSB = swing / 1024


def lsb_voltage(swing_vpp_diff, bits=ACCURACY_BITS):
    return swing_vpp_diff / 2 ** bits


def ktc_noise_rms(ca, cx, temperature=TEMPERATURE_K):
    if not 0 <= cx < ca:
        raise ValueError(f"kT/C needs 0 <= Cx < Ca, got Cx = {cx:g} F and Ca = {ca:g} F")
    return math.sqrt(2.0 * BOLTZMANN * temperature * (ca + cx) / (ca - cx) ** 2)


@dataclass(frozen=True)
class KtcBound:
    ca: float  # F
    cx: float  # F
    temperature: float  # K
    lsb: float  # V
    noise_rms: float  # V, output referred
    limit_rms: float  # V, V_LSB / sqrt(12)

    @property
    def margin(self):
        return self.limit_rms / self.noise_rms

    @property
    def passed(self):
        return self.noise_rms < self.limit_rms


def ktc_bound(ca, cx, swing_vpp_diff, temperature=TEMPERATURE_K, bits=ACCURACY_BITS):
    lsb = lsb_voltage(swing_vpp_diff, bits)
    return KtcBound(ca, cx, temperature, lsb, ktc_noise_rms(ca, cx, temperature), lsb / math.sqrt(12.0))


def worst_corner(ratios):
    """Key of the largest figure-to-limit ratio, the first one on a tie."""
    if not ratios:
        raise ValueError("no corners to compare")
    worst = None
    for corner, ratio in ratios.items():
        if not math.isfinite(ratio):
            raise ValueError(f"figure at corner {corner} is not finite")
        if worst is None or ratio > ratios[worst]:
            worst = corner
    return worst
