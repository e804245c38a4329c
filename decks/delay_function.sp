* one pulse or step into {cell} input {pin} through {shapers} shaping {shaper}
* alters: cin cload @vsource[pwl]
.include "{models}"
{netlists}
.temp {temperature}
.options tnom={temperature}

vsupply supply 0 {vdd}
vground ground 0 0
vsource source 0 pwl(0 0 1p 0)
{shaping}
cin drive 0 1f
{sides}
xdut {ports} {cell}
cload out 0 1f
{nodeset}

.save v(drive) v(out)
.end
