"""volinv command line, as python3 -m volinv"""

import sys

from volinv.cli import main

sys.exit(main())
