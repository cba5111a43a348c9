# ----------------------------------------------------------------------
# __init__.py  measurements for the lowland-vector benches
# ----------------------------------------------------------------------

from .table import MeasurementError, TableError, read_table
from .waveform import (
    crossing_time,
    crossings,
    mean_excursion,
    period_mean,
    phase_settle_time,
    phase_track,
    settle_time,
    tone_phasor,
)
from .figures import (
    STATES,
    STEP_DEG,
    noise_figure_db,
    offline_margin_v,
    p1db_in_dbm,
    phase_spread_deg,
    quadrature_figures,
    reflection_db,
    sample_spread,
    state_errors,
    states_ok,
    switch_figures,
    wakeup_figures,
    worst_wakeup,
)

__all__ = [
    "MeasurementError",
    "TableError",
    "read_table",
    "crossing_time",
    "crossings",
    "mean_excursion",
    "period_mean",
    "phase_settle_time",
    "phase_track",
    "settle_time",
    "tone_phasor",
    "STATES",
    "STEP_DEG",
    "noise_figure_db",
    "offline_margin_v",
    "p1db_in_dbm",
    "phase_spread_deg",
    "quadrature_figures",
    "reflection_db",
    "sample_spread",
    "state_errors",
    "states_ok",
    "switch_figures",
    "wakeup_figures",
    "worst_wakeup",
]
