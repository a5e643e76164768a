import sys

from nunquant.cli import main

sys.exit(main())
