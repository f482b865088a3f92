"""Run the aster-keeper command line."""

import sys

from aster_keeper.cli import main

sys.exit(main())
