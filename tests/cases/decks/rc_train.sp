* rc response to a pulse train
* alters: @vin[pwl]
vin in 0 pwl(0 0 1p 0)
r1 in out 10k
cload out 0 1f
.save v(in) v(out)
.end
