* settled delay, slew and pin charge of {cell}, input {pin}
* alters: cload @vpin[pwl]
.include "{models}"
.include "{netlist}"
.temp {temperature}
.options tnom={temperature}

vsupply supply 0 {vdd}
vground ground 0 0
vpin drive 0 pwl(0 0 1p 0)
{sides}
xdut {ports} {cell}
cload out 0 1f

.save v(drive) v(out) i(vpin)
.end
