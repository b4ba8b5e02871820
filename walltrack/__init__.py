"""Settling model of track_hold's folded-cascode OTA, and bench measurements."""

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
