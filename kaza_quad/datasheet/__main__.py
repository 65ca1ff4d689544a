# ------------------------------------------------------------------------------
# __main__.py -- python3 -m kaza_quad.datasheet
# ------------------------------------------------------------------------------

import sys

from kaza_quad.datasheet.sections import main

if __name__ == "__main__":
    sys.exit(main())
