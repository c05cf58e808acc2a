# ----------------------------------------------------------------------------
# __init__.py: gimcap's own layout rule
# ----------------------------------------------------------------------------

from __future__ import annotations

from .layout import CONTACT_REACH_UM, CellResult, RuleError, check_build, check_cell, main

__all__ = ["CONTACT_REACH_UM", "CellResult", "RuleError", "check_build", "check_cell", "main"]
