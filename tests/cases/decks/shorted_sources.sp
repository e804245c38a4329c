* two sources on one node
* alters: v1
v1 out 0 1
v2 out 0 2
r1 out 0 1k
.save v(out)
.end
