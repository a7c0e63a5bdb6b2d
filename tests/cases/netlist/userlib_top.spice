user library section
.lib userlib.lib slow
v1 in 0 1
