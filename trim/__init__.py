from .bench import (CORE_INCLUDES, SimulationError, deck_name, format_figures, main,
                    make_measure, prepare_dir, render_deck, run_ngspice)
from .logs import LogError, read_offset
from .search import TrimResult, run_sample, search_code, worst_sample
