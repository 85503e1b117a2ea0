import sys

from ubet.cli import main

sys.exit(main())
