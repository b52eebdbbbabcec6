"""The sleep timer's behavioural model: period, drift, offset, jitter and power."""

import math


class ModelError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be positive: {value!r}")
    return value


# PERIOD

def ramp_time_ms(c1_pf, dv_v, iosc_pa):
    """One ramp, up or down: C1 dV / Iosc."""
    c1_pf, dv_v, iosc_pa = _positive("c1_pf", c1_pf), _positive("dv_v", dv_v), _positive("iosc_pa", iosc_pa)
    return c1_pf * 1e-12 * dv_v / (iosc_pa * 1e-12) * 1e3


def period_ms(c1_pf, dv_v, iosc_pa, tc_ms):
    """T = 2 C1 dV / Iosc + 2 tc, tc the comparator and latch delay of one crossing."""
    return 2 * ramp_time_ms(c1_pf, dv_v, iosc_pa) + 2 * _number("tc_ms", tc_ms)


def crossing_delay_ms(measured_period_ms, c1_pf, dv_v, iosc_pa):
    """tc from an oscillator run: half of what its period holds beyond 2 C1 dV / Iosc."""
    return (_positive("measured_period_ms", measured_period_ms) - 2 * ramp_time_ms(c1_pf, dv_v, iosc_pa)) / 2


def held_current_pa(iref_na, ratio_held):
    """Iosc in hold: the bias loop's reference through the 200:1 held mirror."""
    return _positive("iref_na", iref_na) * 1e3 / _positive("ratio_held", ratio_held)


# DRIFT

def period_per_mv_pct(ratio_held, ratio_held_stepped, step_mv):
    """Period change per mV of bn2, from the held mirror's ratio at bn2 and at bn2 + step.

    The period goes as 1 / Iosc, so as the ratio Iref / Iheld.
    """
    ratio_held = _positive("ratio_held", ratio_held)
    ratio_held_stepped = _positive("ratio_held_stepped", ratio_held_stepped)
    step_mv = _number("step_mv", step_mv)
    if step_mv == 0:
        raise ModelError("step_mv must not be zero")
    return (ratio_held_stepped / ratio_held - 1) * 100 / step_mv


def drift_pct(droop_mv, sensitivity_pct_per_mv):
    """Period drift over a hold: the droop of bn2 times the period's sensitivity to it."""
    return _number("droop_mv", droop_mv) * _number("sensitivity_pct_per_mv", sensitivity_pct_per_mv)


def worse(*values):
    """The value of largest magnitude, its sign kept."""
    if not values:
        raise ModelError("no value to choose from")
    return max((_number("value", v) for v in values), key=abs)


# COMPARATOR OFFSET

def offset_period_us(offset_mv, dv_v, period_ms_value):
    """Period change of a trip offset on one crossing: offset / dV x period."""
    return _number("offset_mv", offset_mv) * 1e-3 / _positive("dv_v", dv_v) * _positive("period_ms", period_ms_value) * 1e3


def root_sum_square(*values):
    return math.sqrt(sum(_number("value", v) ** 2 for v in values))


# JITTER

def crossing_jitter_us(noise_vrms, slope_v_per_ms):
    """Timing noise of one crossing: the input-referred noise over the ramp's slope."""
    return _number("noise_vrms", noise_vrms) / _positive("slope_v_per_ms", slope_v_per_ms) * 1e3


def period_jitter_us(jitter_hi_us, jitter_lo_us):
    """Two independent crossings a period."""
    return root_sum_square(jitter_hi_us, jitter_lo_us)


# AVERAGE POWER

def refresh_energy_nj(program_current_na, vdd_v, refresh_periods, period_ms_value):
    """Energy a refresh draws beyond hold: the programming current over the refresh's periods."""
    return (_number("program_current_na", program_current_na) * _positive("vdd_v", vdd_v)
            * _positive("refresh_periods", refresh_periods) * _positive("period_ms", period_ms_value) * 1e-3)


def average_power_nw(hold_power_nw, refresh_energy_nj_value, interval_s):
    """Hold power plus one refresh's energy spread over the refresh interval."""
    return _number("hold_power_nw", hold_power_nw) + _number("refresh_energy_nj", refresh_energy_nj_value) / _positive("interval_s", interval_s)
