import sys

from plover.cli import main

sys.exit(main())
