* fadeage timed path: ${design} at ${vdd} V, ${temp} C

* models and the cell netlists
${models}
${netlists}
.temp ${temp}
.options ${options}

vdd vdd 0 ${vdd}
v_start ${start} 0 pwl(0 0 1 0)
c_end ${end} 0 ${load}

* the path design, side inputs tied to a rail
${instances}

.control
set num_threads=1
set filetype=binary
${runs}
* ngspice exits 1 when a session's last analysis aborted, so the session closes on an operating point
op
.endc
.end
