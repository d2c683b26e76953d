import sys

from thruvo.cli import main

sys.exit(main())
