import sys

from havic.build import main

sys.exit(main())
