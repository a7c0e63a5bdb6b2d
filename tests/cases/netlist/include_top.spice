include relative to the file that names it
.include "parts/divider.spice"
v1 top 0 1
