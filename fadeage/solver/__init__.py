from fadeage.solver.circuit import Circuit, SolverError
from fadeage.solver.transient import Limits
