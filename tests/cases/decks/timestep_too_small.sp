* source that switches against its own delayed output
b1 n 0 v = v(n2) > 0.5 ? 0 : 1
r1 n n2 1k
c1 n2 0 1f
.save v(n) v(n2)
.end
