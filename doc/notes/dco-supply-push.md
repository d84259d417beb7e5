# DCO header: the fast supply push was 0.45 /V at 100 MHz

**Seen.** supply bench, tt, two-high header cells: s_per_v 0.14 (1 MHz), 0.27 (10 MHz), 0.30 (30 MHz),
0.45 (100 MHz); ss_hot with a four-high base cell: 0.20, 0.31, 0.40, 0.49. A 10 mV step on vdd moved the
frequency by about 0.4 /V at once, then it relaxed in a few ns.

**Cause.** The gate bias held V_sg (cf to vdd), but the cells' output conductance is high at 40 nm and at
0.2 to 0.25 V of V_sd: a 5 mV change of vdd changed their current by about lambda * 5 mV, lambda 0.5 to
1 /V for a two-high stack. The slower reference then partly undid it, hence S rising with frequency.

**First fix, dropped.** A four-high base cell halved the fast push (about 0.29 /V at tt) but ngspice then
found no operating point without source stepping at tt and ff_cold (the huge stacks' internal nodes).

**Second fix.** The base cell (90 % of the current) is a two-high source under a cascode (gate vc from a
third mirror leg into a narrow diode, 250 fF to vdd). supply bench at tt: 0.19 / 0.22 / 0.22 / 0.28 /V at
1 / 10 / 30 / 100 MHz; but at ss_hot 0.32 / 0.40 / 0.42 / 0.52 /V. The fine cells are not cascoded (10 %
of the current).

**Cause at ss_hot.** With 480-fin ring inverters vv sat at 0.37 V (oscillating) at ss_hot, the cascode's
source at vdd - 0.22 V = 0.45 V: 80 mV across the cascode, which was in triode and did nothing.

**Fix.** Ring inverters of 960 fins: vv 0.29 V at every corner, 0.14 V across the cascode at ss_hot
(scratch runs, band nearest 6 GHz, code 128); the bank's fixed capacitor was retuned (280 fF) for the
ring's larger own capacitance. supply bench, wire = 1 (power-up decks), s_per_v at 1 / 10 / 30 / 100 MHz: tt 0.225 / 0.226 / 0.234 /
0.283; ss_hot 0.217 / 0.212 / 0.227 / 0.275; ff_cold 0.241 / 0.241 / 0.254 / 0.350 /V (row 0.37; the 0.25
stretch is missed at 100 MHz everywhere and at 30 MHz at ff_cold). Wire = 2 was not run for this bench.
