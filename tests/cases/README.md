# Our own test inputs

Inputs we write for the tests, such as the unseen points of the solver gate, go here. The solver is
not built yet.
