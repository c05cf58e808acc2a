# ----------------------------------------------------------------------------
# __main__.py: python -m gimcap.rules
# ----------------------------------------------------------------------------

from __future__ import annotations

import sys

from .layout import main

sys.exit(main())
