import math

import numpy as np

REF_HZ = 75e6
PULSE_START = 0.25       # pul opens on ck90, a quarter ring period after the sampling edge
SQRT_HALF = 1.0 / math.sqrt(2.0)


class ModelError(ValueError):
    """Loop parameters that the model cannot use."""


# PARAMETERS

def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0.0:
        raise ModelError(f"{name} must be positive and finite, not {value!r}")
    return number


def _ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise ModelError(f"the divide ratio must be a positive integer, not {ratio!r}")
    return int(ratio)


class Loop:
    """The sub-sampling loop in ring phase (radians), from the model parameters."""

    def __init__(self, params, ratio, kvco_hz_per_v):
        try:
            kpd = params["kpd_v_per_rad"]
            gm = params["gm_s"]
            lpf = params["filter"]
            r, c1, c2 = lpf["r_ohm"], lpf["c1_f"], lpf["c2_f"]
        except (KeyError, TypeError) as missing:
            raise ModelError(f"the loop parameters lack {missing}") from None
        self.kpd = _positive("kpd_v_per_rad", kpd)
        self.gm = _positive("gm_s", gm)
        self.r = _positive("r_ohm", r)
        self.c1 = _positive("c1_f", c1)
        self.c2 = _positive("c2_f", c2)
        self.ratio = _ratio(ratio)
        try:
            kvco = float(kvco_hz_per_v)
        except (TypeError, ValueError):
            raise ModelError(f"Kvco is not a number: {kvco_hz_per_v!r}") from None
        self.kvco = _positive("|Kvco|", abs(kvco))
        self.delay = _positive("loop_delay_s", params.get("loop_delay_s", 0.5 / REF_HZ))

        # Derived constants
        self.c_total = self.c1 + self.c2
        self.c_series = self.c1 * self.c2 / self.c_total
        self.tau = self.r * self.c_series
        self.ring_hz = self.ratio * REF_HZ
        self.pump = self.kpd * self.gm / self.ratio       # mean A per rad, duty 1/N
        self.ring_gain = 2.0 * math.pi * self.kvco        # rad/s per V

    # TRANSFERS

    def impedance(self, s):
        """Filter from vctrl to vreg: R in series with C1, C2 across both."""
        return (1 + s * self.r * self.c1) / (s * self.c_total * (1 + s * self.tau))

    def open_loop(self, f_hz):
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        return self.pump * self.impedance(s) * self.ring_gain / s * np.exp(-s * self.delay)

    def closed_loop(self, f_hz):
        g = self.open_loop(f_hz)
        return g / (1 + g)

    def error_transfer(self, f_hz):
        return 1 / (1 + self.open_loop(f_hz))

    # FIGURES

    def crossover_hz(self):
        """Frequency where |G| = 1. |G| falls monotonically, so bisection on log f."""
        low, high = 1e2, 1e10
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise ModelError("the open-loop gain does not cross unity between 100 Hz and 10 GHz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin_deg(self):
        """180 degrees plus the open-loop phase at the crossover, summed term by term so that a
        delay past half a turn reads as a negative margin rather than wrapping."""
        omega = 2 * math.pi * self.crossover_hz()
        return math.degrees(math.atan(omega * self.r * self.c1) - math.atan(omega * self.tau)
                            - omega * self.delay)

    def bandwidth_hz(self):
        """Highest frequency where |H| falls through 1/sqrt(2)."""
        grid = np.logspace(2, 10, 8001)
        above = np.flatnonzero(np.abs(self.closed_loop(grid)) >= SQRT_HALF)
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ModelError("|H| does not fall through -3 dB between 100 Hz and 10 GHz")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle)) >= SQRT_HALF:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    # SAMPLED LOOP

    def advance(self, state, duration, current):
        """Exact solution over one interval of constant pump current. The state is the total
        charge on C1 and C2 (Q), the voltage across R (d = vctrl - v(C1)) and the ring's excess
        phase (positive when the ring leads). Charge into vctrl slows the ring."""
        charge, across, phase = state
        settled = current * self.tau / self.c2
        decay = math.exp(-duration / self.tau)
        charge_area = charge * duration + current * duration ** 2 / 2
        across_area = settled * duration + (across - settled) * self.tau * (1 - decay)
        vctrl_area = (charge_area + self.c1 * across_area) / self.c_total
        return (charge + current * duration,
                settled + (across - settled) * decay,
                phase - self.ring_gain * vctrl_area)

    def step_response(self, edges, step_s):
        """Phase error change (degrees, positive when the ring leads) at each reference edge
        after the reference steps step_s later, from rest."""
        ring_period = 1 / self.ring_hz
        on = PULSE_START * ring_period
        state = (0.0, 0.0, 0.0)
        errors = []
        # The loop is at rest until the first late edge, so the step itself needs no interval.
        for _ in range(edges):
            error = state[2] + 2 * math.pi * self.ring_hz * step_s
            errors.append(math.degrees(error))

            # Pump pulse of one ring period, then the rest of the reference period
            current = self.gm * self.kpd * error
            state = self.advance(state, on, 0.0)
            state = self.advance(state, ring_period, current)
            state = self.advance(state, 1 / REF_HZ - on - ring_period, 0.0)
        return np.array(errors)


# FUNCTIONS OF THE BENCH

def bandwidth_mhz(params, ratio, kvco_hz_per_v):
    return Loop(params, ratio, kvco_hz_per_v).bandwidth_hz() / 1e6


def crossover_mhz(params, ratio, kvco_hz_per_v):
    return Loop(params, ratio, kvco_hz_per_v).crossover_hz() / 1e6


def phase_margin_deg(params, ratio, kvco_hz_per_v):
    return Loop(params, ratio, kvco_hz_per_v).phase_margin_deg()


def error_gain(params, ratio, kvco_hz_per_v, f_hz):
    """|E| = |1 - H| at f_hz."""
    return float(abs(Loop(params, ratio, kvco_hz_per_v).error_transfer(f_hz)))


def step_response(params, ratio, kvco_hz_per_v, edges, step_s):
    if isinstance(edges, bool) or not isinstance(edges, (int, np.integer)) or edges < 1:
        raise ModelError(f"edges must be a positive integer, not {edges!r}")
    try:
        step_s = float(step_s)
    except (TypeError, ValueError):
        raise ModelError(f"step_s is not a number: {step_s!r}") from None
    if not math.isfinite(step_s):
        raise ModelError("step_s is not finite")
    return Loop(params, ratio, kvco_hz_per_v).step_response(int(edges), step_s)


def supply_jitter_pp_s(deviation_hz, ripple_hz, ring_hz, error):
    """Peak-to-peak timing jitter of a ring whose frequency swings by deviation_hz (peak) at
    ripple_hz, after the loop's error transfer."""
    deviation_hz = abs(float(deviation_hz))
    ripple_hz = _positive("ripple_hz", ripple_hz)
    ring_hz = _positive("ring_hz", ring_hz)
    error = _positive("|E|", error)
    return 2 * deviation_hz / (2 * math.pi * ripple_hz * ring_hz) * error
