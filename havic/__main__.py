import sys

from havic.cli import main

sys.exit(main())
