* {driver} driving {receiver}
* alters: cload @vsource[pwl]
.include "{models}"
{netlists}
.temp {temperature}
.options tnom={temperature}

vsupply supply 0 {vdd}
vground ground 0 0
vsource source 0 pwl(0 0 1p 0)
xdriver {driver_ports} {driver}
vsense drive pin 0
cload pin 0 1f
{receivers}

.save v(source) v(drive) i(vsense)
.end
