import sys

from fadeage.fit import main

sys.exit(main())
