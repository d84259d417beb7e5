# Model: three readings that were off until their known-answer tests

**Bandwidth 0.24 % low.** A first-order loop (a = 0.2) read 8.894 MHz against 8.916 MHz. The crossing
was taken at −3.000 dB, not at half power (−3.010 dB). Fixed: half power.

**Tone 0.13 dB low.** A tone between two bins read −46.15 dBc against −46.02. The peak bin of a
Blackman-Harris window loses up to 0.8 dB when the tone falls between bins. Fixed: the tone's level is
the power of the window's main lobe (±4 bins).

**MASH residue missing at N = 23.75.** The residue's density, interpolated onto the log grid of the other
sources, read 0.000 ps: its lines (62.5 MHz at frac ¾) fell between the grid's points. Fixed: the residue
is summed on Welch's own linear grid and only plotted on the log grid.
