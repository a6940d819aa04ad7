from .phasor import (codes_to_ends, flatness_db, gain_error_pct, irr_db, irr_side_high_db, phase_difference_deg,
                     pick_code)
from .spectrum import channel_irr_db, mean, separate, tone
from .spice import MissingFigure, SimulationError, figure, figures, read_table, run

__all__ = [
    "MissingFigure",
    "SimulationError",
    "channel_irr_db",
    "codes_to_ends",
    "figure",
    "figures",
    "flatness_db",
    "gain_error_pct",
    "irr_db",
    "irr_side_high_db",
    "mean",
    "phase_difference_deg",
    "pick_code",
    "read_table",
    "run",
    "separate",
    "tone",
]
