* a resistor card with one node
* intoc-error: --input vin --output out: one_node.spice:4: r1 needs 2 nodes
vin in 0 dc 0
r1 out
c1 out 0 1n
