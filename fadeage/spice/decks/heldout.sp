* fadeage held-out check: ${title} at ${temp} C

* models
${models}
.temp ${temp}
.options ${options}

* Each instance's bias sources sit on the AC sources below, one a terminal, so one alter moves the
* excitation of every instance to the next terminal.
vdac dac 0 dc 0 ac 0
vgac gac 0 dc 0 ac 0
vsac sac 0 dc 0 ac 0
vbac bac 0 dc 0 ac 0

* one instance per held-out point, each terminal through an ammeter
${instances}

.save v(dac) v(gac) v(sac) v(bac)
${saves}

.control
set num_threads=1
set filetype=binary
set appendwrite
op
write op.raw
destroy all
${ac}
quit
.endc
.end
