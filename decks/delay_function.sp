* one pulse or step into {cell} input {pin}: {pre_drivers} {pre_driver} into {drivers} {driver}, out to {receivers} {receiver}
* alters: cin cload @vsource[pwl]
.include "{models}"
{netlists}
.temp {temperature}
.options tnom={temperature}

vsupply supply 0 {vdd}
vground ground 0 0
vsource source 0 pwl(0 0 1p 0)
{pre_driving}
{driving}
cin drive 0 1f
{sides}
xdut {ports} {cell}
{receiving}
cload out 0 1f
{nodeset}

.save v(drive) v(out)
.end
