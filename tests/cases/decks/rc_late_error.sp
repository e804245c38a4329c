* rc delay of one rising edge, with a source that fails from 42 ps on
* alters: cload
vin in 0 pwl(0 0 20.013p 0 21.013p 1)
r1 in out 10k
cload out 0 1f
rt in tap 1k
rb tap 0 1k
blate late 0 v = sqrt(42p - time)
rlate late 0 1k
.save v(in) v(out)
.end
