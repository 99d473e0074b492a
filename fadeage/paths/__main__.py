import sys

from fadeage.paths import main

sys.exit(main())
