from tramline.energy import energy_per_bit
from tramline.eye import Eye, eye, find_delay
from tramline.prbs import Alignment, Comparison, align_and_compare, assemble, compare, prbs7
from tramline.wrdata import WrdataError, read_wrdata

__all__ = [
    "Alignment",
    "Comparison",
    "Eye",
    "WrdataError",
    "align_and_compare",
    "assemble",
    "compare",
    "energy_per_bit",
    "eye",
    "find_delay",
    "prbs7",
    "read_wrdata",
]
