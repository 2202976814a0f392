# ============================================================================
#  __init__.py  --  primitive generators of the tile library
# ============================================================================

from .cap_array import cap_array
from .common import Generated
from .cross_pair import cross_pair
from .diff_pair import diff_pair
from .guard_ring import guard_ring
from .mirror import mirror
from .mos_array import mos_array
from .pr_pair import pr_pair

__all__ = ["Generated", "cap_array", "cross_pair", "diff_pair", "guard_ring", "mirror", "mos_array", "pr_pair"]
