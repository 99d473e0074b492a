# Our own test inputs

Inputs we write for the tests, such as the unseen points of the solver gate, go here. The solver is
not built yet. `mapping_design.v` is the design that the mapping gate synthesises onto every library,
a 4-bit comparator and a 3-bit adder in the one module `compare_add`.
