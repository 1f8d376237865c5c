# ----------------------------------------------------------------------------
# __init__.py: the sizer of sh_ota and one bank
# ----------------------------------------------------------------------------

from swegm.sizer.spec import (BUDGET, BudgetError, Corner, SIZES, SPEC, SizingError, read_budget,
                              read_spec)
from swegm.sizer.devices import (Device, FINGER_MIN, GRID, Stack, instances, read_ota)
from swegm.sizer.lookups import (Models, gate_voltage, small_signal)
from swegm.sizer.bank import (SWITCH_CROSSING, SWITCH_LENGTH, TRACK_SHARES, corner_figures,
                              hold_capacitor, size_switches, step_errors, switch_resistance,
                              worst_step)
from swegm.sizer.budgets import (CHECKS, COEFFICIENT_FIGURES, area, check, coefficient_lines,
                                 coefficient_misses, misses, shortfall, unmet, worst)
from swegm.sizer.workers import (Runner, openblas)
from swegm.sizer.search import (candidates, evaluate, screening_corners, size)
from swegm.sizer.writer import (render, write)
