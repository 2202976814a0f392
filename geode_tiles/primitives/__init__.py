# ============================================================================
#  __init__.py  --  primitive generators of the tile library
# ============================================================================

from .cap_array import cap_array
from .common import Generated
from .cross_pair import cross_pair
from .guard_ring import guard_ring
from .mirror import mirror
from .mos_array import mos_array

__all__ = ["Generated", "cap_array", "cross_pair", "guard_ring", "mirror", "mos_array"]
