* fadeage charge edges: ${title} at ${temp} C

* models
${models}
.temp ${temp}
.options ${options}

* the moving terminal's waveforms, up through the nodes of its axis and back down
${drives}

* the fixed terminals' voltages
${fixed}

* one instance per line, channel length and direction, each terminal through an ammeter
${instances}

${saves}

.control
set num_threads=1
set filetype=binary
tran ${step} ${stop} 0 ${step}
write edges.raw
quit
.endc
.end
