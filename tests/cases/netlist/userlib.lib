* two corners of a load
.lib fast
r1 in 0 1k
.endl fast

.lib slow
r1 in 0 4k
c1 in 0 1p
.endl slow
