# Trim bench entry point

import sys

from trim.bench import main

sys.exit(main())
