* resistor divider with a capacitor on its input
* alters: vin
vin in 0 dc 1 ac 1
rtop in mid 3k
rbottom mid 0 1k
vsense in top 0
cload top 0 1p
.save v(in) v(mid) i(vin) i(vsense)
.end
