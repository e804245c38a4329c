* pulse train into {cell} input {pin} through {shapers} shaping {shaper}
* alters: cin cload
.include "{models}"
{netlists}
.temp {temperature}
.options tnom={temperature}

vsupply supply 0 {vdd}
vground ground 0 0
vsource source 0 pwl({pwl})
{shaping}
cin drive 0 1f
{sides}
xdut {ports} {cell}
cload out 0 1f

.save v(drive) v(out)
.end
