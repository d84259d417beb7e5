# Model bench at the picked trim: figures, and its cost over the 60 M budget

**What changed.** The model bench (`benches/model_measure.py`) now runs the logic's trim pick on
transistors (`benches/lib/dcotrim.py`, one CentreFreq a run, each trim read once) for every channel of
the model and of the spur set, and measures the DCO (tuning table, kicks, push, .noise, release step) at
the trim picked for 5.9375 GHz. A channel picked onto another trim uses that table scaled by the two
trims' measured centre-band ratio (band 18, code 128); its band, fine word and K_DCO follow from the
scaled table. The cycle plant gets the table at the channel's trim; once the plant reads `trim_ratio`,
it gets the table at trim 0 and eight ratios instead (trim 0 is then read as well). The DCO noise groups
follow the header's titles: 'reference' and 'base bias replica and range trim' are both bias_reference.

**Run.** `signoff sim signoff/conrill.toml model --corner tt --at wire=1 --out build/x_model`, working tree
of commit "Model bench: the DCO measured at the trim the logic picks..." (s6-model), 21 December.

The pick read these centre frequencies (band 18, code 128), and the channels took these trims:

| trim | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|
| f (GHz) | 4.0651 | 4.5803 | 5.1237 | 6.0969 | 7.0139 |
| channels | N 16.0, 16.0156 | | N 20.0010, 20.5039, 20.5156 | N 23.75, 23.9844, 24.0 | |

At trim 5 the 5.9375 GHz channel sits in band 17 (0.974 of the centre band's frequency); the table runs
from 3.978 GHz (band 0, code 0) to 9.482 GHz (band 31, code 255), fine LSB 1.70 MHz at band 17. The
figures: bandwidth 10.339 to 10.343 MHz, peaking 1.166 to 1.170 dB, jitter 0.927 to 0.983 ps, supply
deviation 9.01 ps, spurs -59.38 to -44.91 dBc, lock_us 1.688 to 1.692, all rows met.
dco_pn_1mhz_dbc = -88.60 (row at most -86). Its split at 1 MHz from 6 GHz (dBc/Hz): base cell -93.11,
ring -93.73, fine cells -94.29, cascode -102.82, filter -103.84, reference -117.74. In shares of the
total: base cell 35 %, ring 31 %, fine cells 27 %, cascode 4 %, filter 3 %, reference 0.1 %. The largest
devices are the base cell's pair nba and nbb (21 and 14 %), the fine bias nfd and nn4 (9 % each) and
the ring's nmos (5 to 6 % each).

**Failure: cost.** The run took 72.4 M device evaluations against the architecture's 60 M: converter
20.2 M, DCO kicks and push 17.5 M, tuning at trim 5 16.2 M (96 segments, faster than at trim 4), the
pick's five decks 12.9 M and their filter levels and starts 2.1 M, buffers 3.4 M. The pick alone is
15 M; the DCO decks at trim 5 run about 20 % more steps than at the preset.

**Cause.** Each trim the pick reads is one deck with 12 ns of warm-up from power-up (dcotrim.WARM), and
the channel set needs five trims (2 and 3 only for the 4 GHz channels). A trim change cannot share a
deck: released, the base filter takes 40 us.

**Open.** Not fixed. Candidates, none run: a shorter warm-up for the pick decks (the pick's threshold
sits half a trim step from either neighbour, about 7 %, so 1 % of settling would do, if measured at
ss_hot); a tuning table at codes 0 and 255 with code 128 in the channel's band only.
