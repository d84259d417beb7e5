# DCO leaves: two port lists differ from the architecture's table

**Seen.** The architecture's table gives header `vdd vv en f[F-1:0]` and bank `n1 n2 n3 b[4:0] vss`.

**Cause.** (1) The header's gate bias comes from a replica that carries a reference current to ground, and
its bit inverters need a ground: a header with no vss cannot bias its cells. (2) Band code up must mean
frequency up, so a bank unit is switched in while its bit is low: the NMOS switch needs the inverted bit,
and the bank's inverters need vdd (a parent only wires, so the inversion cannot sit there).

**Fix.** `dco_header vdd vv en f0..f7 vss` and `dco_bank n1 n2 n3 b0..b4 vdd vss`. The parent's interface
(`dco en b0..b4 f0..f7 ckv vdd vss`) is unchanged. The architecture's table lacks the two extra ports.
