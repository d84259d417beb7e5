# Mismatch run: the DCO's DNL over 20 named draws

## 1 Run

The DNL part of make mismatch was run once, as four runs of five draws:
`CONRILL_DNL_DRAWS=1001-1005 signoff sim signoff/conrill.toml dnl --corner tt --at wire=2`, then 1006-1010,
1011-1015 and 1016-1020 (dnl bench of commit c90018c, schematic, transistors). Each run cost 82.0 to
82.1 M device evaluations (16.4 M a draw, 328 M for the twenty) and about 8.5 minutes on one core.

The converter part (the tdc bench's 1,024-cycle read of the same twenty draws) was not run: the tdc bench
reads one fixed draw a point and takes no draw from outside yet.

## 2 Results

Sixteen of the twenty draws miss the architecture's 1 LSB. The median DNL is 1.81 LSB, the largest 6.29 LSB
(draw 1006) and the smallest 0.34 LSB (draw 1002). The table below gives every draw, failures included;
the LSB is (f(255) - f(0)) / 255 of the draw at band 29.

| draw | LSB, MHz | DNL, LSB | worst step | step there, MHz | band 29 span, GHz |
|---|---|---|---|---|---|
| 1001 | 1.646 | 0.35 | 129 -> 130 | +2.21 | 5.613 to 6.033 |
| 1002 | 1.762 | 0.34 | 135 -> 136 | +2.36 | 6.200 to 6.649 |
| 1003 | 1.737 | 0.58 | 129 -> 130 | +2.74 | 6.183 to 6.626 |
| 1004 | 1.733 | 1.29 | 135 -> 136 | -0.50 | 6.116 to 6.558 |
| 1005 | 1.760 | 1.20 | 127 -> 128 | +3.87 | 6.122 to 6.571 |
| 1006 | 1.683 | 6.29 | 127 -> 128 | +12.27 | 6.041 to 6.470 |
| 1007 | 1.629 | 4.14 | 127 -> 128 | -5.12 | 5.730 to 6.145 |
| 1008 | 1.806 | 2.50 | 127 -> 128 | +6.31 | 6.464 to 6.924 |
| 1009 | 1.686 | 1.26 | 135 -> 136 | +3.82 | 5.812 to 6.242 |
| 1010 | 1.649 | 4.41 | 127 -> 128 | -5.62 | 5.780 to 6.201 |
| 1011 | 1.766 | 0.74 | 135 -> 136 | +3.07 | 6.050 to 6.501 |
| 1012 | 1.650 | 2.70 | 127 -> 128 | +6.11 | 5.930 to 6.351 |
| 1013 | 1.544 | 4.42 | 127 -> 128 | +8.37 | 5.357 to 5.750 |
| 1014 | 1.716 | 5.50 | 127 -> 128 | +11.15 | 5.905 to 6.342 |
| 1015 | 1.648 | 1.06 | 129 -> 130 | +3.39 | 5.730 to 6.150 |
| 1016 | 1.760 | 1.37 | 127 -> 128 | -0.66 | 6.025 to 6.474 |
| 1017 | 1.603 | 2.23 | 127 -> 128 | +5.17 | 5.435 to 5.843 |
| 1018 | 1.661 | 1.59 | 127 -> 128 | +4.30 | 5.722 to 6.146 |
| 1019 | 1.562 | 3.19 | 127 -> 128 | -3.42 | 5.339 to 5.737 |
| 1020 | 1.640 | 2.02 | 135 -> 136 | +4.95 | 5.492 to 5.911 |

Over the twenty draws the error of each carry, in LSB, grows as the square root of the cells it swaps,
as it must for independent cells. The table below gives its mean and standard deviation.

| step | bits that change | mean, LSB | standard deviation, LSB |
|---|---|---|---|
| 123 -> 124, 131 -> 132 | 0 to 2 | +0.08, +0.09 | 0.44, 0.44 |
| 135 -> 136 | 0 to 3 | +0.22 | 0.80 |
| 127 -> 128 | 0 to 7 | +0.58 | 2.88 |

The plot doc/plots/dco_dnl_mismatch.png shows every step of every draw (benches/plot_dco.py --dnl on the
four runs' dnl_steps.csv together).

A draw also moves band 29 as a whole, from 5.34 to 6.46 GHz at its lower end, so in lock about half the
draws would use band 28 or 30 instead. The DNL in LSB does not depend on the band to first order.
