* fadeage leakage and input pin capacitance: ${cell} at ${vdd} V, ${temp} C

* models
${models}
.include "${netlist}"
.temp ${temp}
.options ${options}

* one source for every supply port
${supplies}

* one driver for every input, a pwl source that every run sets again
${inputs}

* cell under test and its output load
${instance}
${loads}

.control
set num_threads=1
set filetype=binary
${leakage}
${capacitance}
.endc
.end
