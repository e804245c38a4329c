* circuit {case} at transistor level
* alters:
* a glitch train is longer than the 1023 characters of a libngspice command, so the
* input sources carry the whole stimulus and every run loads its own deck
.include "{models}"
{netlists}
.temp {temperature}
.options tnom={temperature}

vsupply supply 0 {vdd}
vground ground 0 0
{sources}
{instances}
{loads}

.save {saves}
.end
