* rc with a diode of no known model
vin in 0 pwl(0 0 20.013p 0 21.013p 1)
r1 in out 10k
c1 out 0 1f
d1 out 0 nosuchdiode
.save v(in) v(out)
.end
