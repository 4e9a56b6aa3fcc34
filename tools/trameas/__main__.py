"""Entry point: python3 -m trameas (run from the project root with PYTHONPATH=tools)."""

import sys

from .cli import main

sys.exit(main())
