# Margin bench entry point

import sys

from margin.bench import main

sys.exit(main())
