# ==============================================================================
# __main__.py    Entry point of python -m lustrum
# ==============================================================================

import sys

from lustrum.cli import main

sys.exit(main())
