"""Tester trim tool entry"""

import sys

from .tool import main

sys.exit(main())
