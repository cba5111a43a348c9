# ----------------------------------------------------------------------
# __init__.py  noise and error model of lowland-vector from its blocks
# ----------------------------------------------------------------------

from .combiner import CombinerModel
from .compose import MacroModel, decode, decode_table, match_figures
from .netlist import NetlistError
from .pga import PgaModel, group_lines
from .qsg import QuadratureNetwork, TwoPort, first_order_section, section_transfer
from .simulate import SimulationError, Sweep

__all__ = [
    "CombinerModel",
    "MacroModel",
    "decode",
    "decode_table",
    "match_figures",
    "NetlistError",
    "PgaModel",
    "group_lines",
    "QuadratureNetwork",
    "TwoPort",
    "first_order_section",
    "section_transfer",
    "SimulationError",
    "Sweep",
]
