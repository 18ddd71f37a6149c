from .bench import largest_gain, loop_figures, main, settle_figures, staircase_figures
from .loop import phase_margin, tian_loop_gain, unwrapped_phase
from .settling import outside_window, ramp_end, settling_time
from .staircase import trim_steps
from .wrdata import MeasureError, read_columns
