* drain current and gate capacitance of {device}, {fins} fin
* alters: vgate vsource
.include "{models}"
.temp {temperature}
* at the default reltol of 1e-3 a swept current lay up to 1e-4 off a direct operating point
.options tnom={temperature} reltol=1e-6

* the drain is held at 0 V and the source and bulk are moved: the model's 1 mohm series resistors
* resolve the current of a terminal near 0.5 V only to about 1e-13 A
vdrain drain 0 0
vsource source 0 0
vgate gate source dc 0 ac 1
ndevice drain gate source source {device} l={length} nfin={fins}

.save v(gate) v(source) i(vdrain) i(vgate)
.end
