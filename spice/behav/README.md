# Behavioural stand-ins

One file a block, each defining the block's `.subckt` under its real name and with its real ports, made of
B-sources, switches and capacitors only (no event functions). They served to close the loop before the
transistor blocks existed: `benches/lock.py --behav BLOCK,...` includes these in place of
`build/netlist/BLOCK.spice`. They are never part of the sign-off's netlist.

Logic levels use a smooth step, `(1+tanh((v-vdd/2)/0.05))/2`, so that the simulator sees no hard edge.
