# Workloads

A workload file, `NAME.toml`, gives the probability of logic 1 for each cell pin, from which the ageing
step takes the stress ratio of every transistor. The default is 0.5 for every pin. The ageing step is
not built yet, so no workload is read today.
