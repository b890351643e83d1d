# Noise: frozen-ring operating points fell back to a transient op

The ring noise deck holds p0, p90, p180, p270 and the ring's supply node at values taken from the quiet transient, and runs `.noise` at twelve such points.
Every point went through dynamic gmin stepping, half of them failed true gmin and source stepping as well and ended in a transient op, and the deck took 44 CPU-s at ff_cold against 6 at tt.
The bias cell is in the deck with `ref` held low, so its switched-capacitor reference has nodes that are joined only by capacitors and open switches, and Newton's method from a flat start does not settle them.
The bias deck now writes its own operating point, which converges with one gmin step, and the noise deck starts every point from it as a `.nodeset` (the held nodes left out).
The ff_cold deck then took 5.4 CPU-s with one transient op at the first point only.
