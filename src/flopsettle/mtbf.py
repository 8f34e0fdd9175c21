# ==============================================================================
# mtbf.py : MTBF conditions, windows and the MTBF model
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .config import ROOT

PS = 1e-12

CONDITIONS = ROOT / "conditions.toml"

# direct resolution times use tau_ic on this grid
TAU_GRID = 1e-12


class MtbfError(Exception):
    pass


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    name: str
    clock_hz: float
    data_hz: float
    direct: bool
    resolution_tau: float | None    # resolution time in whole tau
    period: bool                    # resolution time from one clock period
    duty: float | None
    line: int

    @property
    def model_only(self):
        return not self.direct

    @property
    def column(self):
        return f"log10_mtbf_{self.name}" + ("_model_only" if self.model_only else "")


_KEYS = {"clock_hz", "data_hz", "resolution_tau", "resolution", "duty", "direct"}


def _header_line(text, name):
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].strip()
        if words.replace(" ", "") in (f"[condition.{name}]", f'[condition."{name}"]'):
            return number
    return 0


def _positive(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise MtbfError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def load_conditions(path=CONDITIONS):
    """Every [condition.NAME] table, in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise MtbfError(f"{path}: conditions file not found") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MtbfError(f"{path}: {error}") from None

    extra = sorted(set(data) - {"condition"})
    if extra:
        raise MtbfError(f"{path}: unknown table or key {extra[0]!r}")
    tables = data.get("condition")
    if not isinstance(tables, dict) or not tables:
        raise MtbfError(f"{path}: no [condition.*] tables")

    conditions = []
    for name, table in tables.items():
        line = _header_line(text, name)
        where = f"{path}:{line}: condition {name}" if line else f"{path}: condition {name}"
        if not isinstance(table, dict):
            raise MtbfError(f"{where}: not a table")
        unknown = sorted(set(table) - _KEYS)
        if unknown:
            raise MtbfError(f"{where}: unknown key {unknown[0]!r}")
        direct = table.get("direct")
        if not isinstance(direct, bool):
            raise MtbfError(f"{where}: direct must be true or false")
        clock = _positive(table, "clock_hz", where)
        data_rate = _positive(table, "data_hz", where)

        # exactly one way to set the resolution time
        if ("resolution_tau" in table) == ("resolution" in table):
            raise MtbfError(f"{where}: give either resolution_tau or resolution = \"period\"")
        resolution_tau, period, duty = None, False, None
        if "resolution_tau" in table:
            resolution_tau = _positive(table, "resolution_tau", where)
            if "duty" in table:
                raise MtbfError(f"{where}: duty belongs to resolution = \"period\" only")
        else:
            if table["resolution"] != "period":
                raise MtbfError(f"{where}: resolution {table['resolution']!r} is not \"period\"")
            if direct:
                raise MtbfError(f"{where}: a period condition is reported from the model only, "
                                "set direct = false")
            duty = _positive(table, "duty", where)
            if duty >= 1:
                raise MtbfError(f"{where}: duty {duty:g} is not below 1")
            period = True
        conditions.append(Condition(name, clock, data_rate, direct, resolution_tau, period, duty,
                                    line))
    return conditions


# ------------------------------------------------------------------------------
# Windows and the model
# ------------------------------------------------------------------------------

def window(delta_c, t_r, tau):
    """Offset window of one direction still unresolved after t_r."""
    return delta_c / math.expm1(t_r / tau)


def t0(delta_c_rise, delta_c_fall):
    return 0.5 * (delta_c_rise + delta_c_fall)


def log10_mtbf(exponent, t0_value, clock_hz, data_hz):
    """log10 of exp(exponent) / (T0 f_clk f_data), without forming the exponential."""
    return exponent / math.log(10) - math.log10(t0_value * clock_hz * data_hz)


def mtbf(t_r, tau, t0_value, clock_hz, data_hz):
    return math.exp(t_r / tau) / (t0_value * clock_hz * data_hz)


def direct_window(delta_rise, delta_fall):
    return 0.5 * (delta_rise + delta_fall)


def log10_mtbf_direct(window_direct, clock_hz, data_hz):
    return -math.log10(window_direct * clock_hz * data_hz)


def split_exponent(t_r, period, duty, tau_master, tau_slave):
    """Exponent of the MTBF when the slave holds the undecided value after the falling edge.

    The master resolves while the clock is high, for t_high = duty * period
    after the capture edge. Past the falling edge the slave loop, with its own
    tau, carries on from where the master left off.
    """
    t_high = duty * period
    if t_r <= t_high:
        return t_r / tau_master
    return t_high / tau_master + (t_r - t_high) / tau_slave


def direct_resolution_time(condition, tau_ic):
    """Whole tau of the condition, with tau_ic on the 1 ps grid."""
    if condition.resolution_tau is None:
        raise MtbfError(f"condition {condition.name} has no resolution_tau")
    return condition.resolution_tau * round(tau_ic / TAU_GRID) * TAU_GRID


def period_resolution_time(condition, t_far_rise, t_far_fall, setup_time):
    """One clock period less the cell's far clock-to-Q and its setup time."""
    t_r = 1 / condition.clock_hz - 0.5 * (t_far_rise + t_far_fall) - setup_time
    if t_r <= 0:
        raise MtbfError(f"condition {condition.name}: the period leaves no time to resolve "
                        f"({t_r / PS:.4g} ps)")
    return t_r


def model_log10_mtbf(condition, fit, tau_ic, tau_slave=None, setup_time=None):
    """log10 MTBF in seconds of one condition from the sweep fit.

    fit carries tau, t0 and t_far (a fit.SweepFit). tau_slave and setup_time
    are needed for a period condition only.
    """
    if condition.period:
        if tau_slave is None or setup_time is None:
            raise MtbfError(f"condition {condition.name} needs tau_slave and the setup time")
        if not tau_slave > 0:
            raise MtbfError(f"condition {condition.name}: tau_slave {tau_slave!r} is not positive")
        t_r = period_resolution_time(condition, fit.t_far["rise"], fit.t_far["fall"], setup_time)
        exponent = split_exponent(t_r, 1 / condition.clock_hz, condition.duty, fit.tau, tau_slave)
    else:
        exponent = direct_resolution_time(condition, tau_ic) / fit.tau
    return log10_mtbf(exponent, fit.t0, condition.clock_hz, condition.data_hz)
