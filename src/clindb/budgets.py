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


# STATIC SETTLING ERROR

EXTRA_GAIN_DB = 6.0                # dynamic error and residual offset


def feedback_factor(ca, cx, summing_f):
    """Hold-phase beta = (Ca - Cx)/(Ca + Cx + Cp)."""
    if not 0 <= cx < ca or summing_f < 0:
        raise ValueError(f"beta needs 0 <= Cx < Ca and Cp >= 0, got Ca = {ca:g}, Cx = {cx:g}, Cp = {summing_f:g}")
    return (ca - cx) / (ca + cx + summing_f)


def required_gain_db(beta, bits=ACCURACY_BITS):
    """DC gain for 1/(beta A) < 2^-bits."""
    if not 0 < beta <= 1:
        raise ValueError(f"beta must lie in (0, 1], got {beta:g}")
    return 20.0 * math.log10(2 ** bits / beta)


# DYNAMIC SETTLING

NONOVERLAP_S = 2e-9
EDGE_S = 0.5e-9
SETTLE_LSB = 0.5
SLEW_SHARE = 0.3                   # share of the hold given to slewing
INPUT_GM_ID = 10.0                 # S/A, input pair in moderate inversion
BIAS_SHARE = 0.25                  # bias branches as a share of the tail
POWER_LIMIT_W = 6.6e-3             # the specification's power row


def hold_time(rate_hz):
    """Half a period less the non-overlap and both edges."""
    if rate_hz <= 0:
        raise ValueError(f"rate must be above 0 Hz, got {rate_hz:g} Hz")
    return 0.5 / rate_hz - NONOVERLAP_S - 2 * EDGE_S


def hold_load(ca, cx, beta, output_f, cmfb_f, parasitic_f):
    """phi2 load on one output, C_L + Ca(1 - beta) + Cx(1 + beta) + Cc + Cs + parasitics."""
    return output_f + ca * (1.0 - beta) + cx * (1.0 + beta) + cmfb_f + parasitic_f


@dataclass(frozen=True)
class Settling:
    rate_hz: float
    hold_s: float
    load_f: float
    beta: float
    step_v: float                  # differential full-scale step
    error_v: float                 # allowed error at the end of the hold
    tau_s: float                   # largest closed-loop time constant
    gbw_hz: float                  # OTA unity-gain frequency into the load
    gm_s: float                    # per input device
    slew_v_per_s: float            # on each output
    tail_a: float
    supply_v: float
    power_w: float

    @property
    def passed(self):
        return self.hold_s > 0 and self.power_w <= POWER_LIMIT_W


def settling_budget(rate_hz, swing_vpp_diff, load_f, beta, supply_v, bits=ACCURACY_BITS):
    """GBW, gm and slew for SETTLE_LSB at the end of the hold.

    The output starts from the phi1 reset, so a full-scale step is half the
    differential swing and each output moves a quarter of it. Slewing gets
    SLEW_SHARE of the hold and linear settling the rest.
    """
    if not 0 < beta <= 1 or load_f <= 0 or swing_vpp_diff <= 0 or supply_v <= 0:
        raise ValueError("settling needs 0 < beta <= 1 and a positive load, swing and supply")
    hold = hold_time(rate_hz)
    step = swing_vpp_diff / 2.0
    error = SETTLE_LSB * lsb_voltage(swing_vpp_diff, bits)
    if hold <= 0:
        return Settling(rate_hz, hold, load_f, beta, step, error, math.nan, math.inf, math.inf, math.inf,
                        math.inf, supply_v, math.inf)
    tau = (1.0 - SLEW_SHARE) * hold / math.log(step / error)
    gm = load_f / (beta * tau)
    slew = (swing_vpp_diff / 4.0) / (SLEW_SHARE * hold)
    tail = max(slew * load_f, 2.0 * gm / INPUT_GM_ID)
    power = supply_v * tail * (1.0 + BIAS_SHARE)
    return Settling(rate_hz, hold, load_f, beta, step, error, tau, gm / (2.0 * math.pi * load_f), gm, slew,
                    tail, supply_v, power)
