* fadeage subthreshold fit: ${title}

* models
${models}
.temp ${temp}
.options ${options}

* one gate sweep for every instance, mirrored for the p-type gates
vgate gate_n 0 dc 0
egate gate_p 0 gate_n 0 -1

* one instance per device type and drain voltage, the drain through an ammeter
${instances}

${saves}

.control
set num_threads=1
set filetype=binary
${sweeps}
quit
.endc
.end
