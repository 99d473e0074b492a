* fadeage arc transients: ${cell} at ${vdd} V, ${temp} C

* models
${models}
.include "${netlist}"
.temp ${temp}
.options ${options}

* inputs, each a pwl source that every run sets again
${inputs}

* copies of the cell, each with its own supply and load
${copies}

.control
set num_threads=1
set filetype=binary
${runs}
* ngspice exits 1 when a session's last analysis aborted, so the session closes on an operating point
op
.endc
.end
