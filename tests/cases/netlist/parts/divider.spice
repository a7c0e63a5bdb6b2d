* divider read from its own folder, with a load beside it
r1 top mid 1k
.include load.spice
