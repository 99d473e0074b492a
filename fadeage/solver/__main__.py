import sys

from fadeage.solver.gate import main

sys.exit(main())
