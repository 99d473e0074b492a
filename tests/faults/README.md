# Planted faults

Each planted fault is a patch that a test applies to a copy of the project. Its first lines say it is
a deliberate test bug. The four faults of the design wait for the ageing, Monte Carlo, device table and
solver steps, and each stands on signoff/pending until its step lands.
