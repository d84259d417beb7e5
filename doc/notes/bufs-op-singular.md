# bufs bench: singular matrix at the operating point

**Seen.** At ss_hot the bench stopped on `Warning: singular matrix: check node n.xrql.np1#di` in the
reference deck (`signoff sim signoff/conrill.toml bufs --corner ss_hot --at wire=1`); ngspice then found
the operating point by dynamic gmin stepping and ran on, but the bench runner treats the warning as a
failure. After `.nodeset` of the self-biased nodes to vdd/2 the same warning came back at tt.

**Cause.** The direct Newton start of the operating point, from all nodes at zero, with chains of
inverters biased at their trip points (ref_buf's self-biased stage and the class-A stage behind it): the
Jacobian at that start is singular at a PMOS's internal drain node. Not a fault of the cell: gmin stepping
reaches the same point every time.

**Fix.** Both decks of the bench set `.option noopiter` (the operating point by gmin stepping from the
start) and keep the `.nodeset` at mid-rail for the self-biased nodes. No warning at any corner since.
