* fadeage loop check: ${title} at ${temp} C

* models
${models}
.temp ${temp}
.options ${options}

* every loop twice, forward and backward, each terminal through an ammeter
${instances}

${saves}

.control
set num_threads=1
set filetype=binary
tran ${step} ${stop} 0 ${step}
write loops.raw
quit
.endc
.end
