* fadeage device tables: ${geometry} at ${temp} C

* models
${models}
.temp ${temp}
.options ${options}

* Each terminal's bias source sits on a source of its own that carries the AC excitation,
* so one alter moves the excitation of every instance to the next terminal.
vdac dac 0 dc 0 ac 0
vgac gac 0 dc 0 ac 0
vsac sac 0 dc 0 ac 0
vbac bac 0 dc 0 ac 0
vd d dac dc 0
vs s sac dc 0
vb b bac dc 0
vgoff goff gac dc 0
${gates}

* one instance per channel length and charge-grid gate voltage, each terminal through an ammeter
${instances}

.save v(d) v(b) v(g_0)
${saves}

.control
set num_threads=1
set filetype=binary
set appendwrite
${dc}
alter vgoff dc = 0
${ac}
quit
.endc
.end
