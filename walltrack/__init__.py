"""walltrack: settling model of track_hold's folded-cascode OTA.

The model follows H. Rezaee-Dehsorkh, N. Ravanshad, R. Lotfi, K. Mafinezhad,
"Modified Model for Settling Behavior of Operational Amplifiers in Nanoscale
CMOS", IEEE Transactions on Circuits and Systems II, 2009 (Sections II-IV),
extended to critically and over-damped linear phases.  See doc/model.md.
"""

from .settling import (
    CRITICAL_DAMPING_TOLERANCE,
    AmplifierParameters,
    Joint,
    Settling,
    closed_loop_poles,
    final_value,
    folding_node_time_constant,
    gain_from_decibels,
    join,
    output_waveform,
    settling_time_approximate,
    settling_time_numerical,
    settling_times,
    slew_end_time,
    slew_end_voltage,
    slewing_slope,
    slewing_voltage,
    step_response,
    underdamped_step_response,
)

__all__ = [
    "CRITICAL_DAMPING_TOLERANCE",
    "AmplifierParameters",
    "Joint",
    "Settling",
    "closed_loop_poles",
    "final_value",
    "folding_node_time_constant",
    "gain_from_decibels",
    "join",
    "output_waveform",
    "settling_time_approximate",
    "settling_time_numerical",
    "settling_times",
    "slew_end_time",
    "slew_end_voltage",
    "slewing_slope",
    "slewing_voltage",
    "step_response",
    "underdamped_step_response",
]

__version__ = "0.1.0"
