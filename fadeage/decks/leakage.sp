* fadeage leakage per input state: ${cell} at ${vdd} V, ${temp} C

* models
${models}
.include "${netlist}"
.temp ${temp}
.options ${options}

* one source for every supply port
${supplies}

* one driver for every input
${inputs}

* cell under test
${instance}

.control
set num_threads=1
${states}
.endc
.end
