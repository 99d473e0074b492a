* fadeage held-out check: ${title} at ${temp} C

* models
${models}
.temp ${temp}
.options ${options}

* Every bias is its point's voltage times v(t), so one alter of vt moves every instance along its
* straight line from 0 V. The AC excitation sits below the bias sources, one source a terminal.
vt t 0 dc 1
vdac dac 0 dc 0 ac 0
vgac gac 0 dc 0 ac 0
vsac sac 0 dc 0 ac 0
vbac bac 0 dc 0 ac 0

* one instance per held-out point, each terminal through an ammeter
${instances}

.save v(t)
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
