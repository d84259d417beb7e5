# Supply bench: 1 % over its 30 M at ff_cold

**Seen.** The supply bench took 30.3 M device evaluations at ff_cold, wire = 1, and 30.1 M at wire = 2,
against the architecture's 30 M (clean-clone rehearsal on commit abe9dfc). Its band deck timed 19
candidate bands at ff_cold (4.76 M), against 12 at tt (3.09 M) and 10 at ss_hot (2.51 M).

**Cause.** Candidates were the bands whose guessed frequency (the dco bench's estimate at tt times the
corner's speed factor) lies within 0.8 to 1.25 of the 5.9375 GHz channel. At ff_cold a band step is about
2.5 % of f, so that span held 19 bands, each with its own settling segment. The guess itself was within
1.2 % at ff_cold and 3.7 % at ss_hot, wire = 2 (band 30: 5.60 GHz measured against 5.82 guessed).

**Fix.** The span is 0.88 to 1.14 of the channel: 11 candidates at ff_cold (bands 18 to 28), 8 at tt, 6 at ss_hot. The bench
still stops if the lowest candidate runs above the channel or the highest below it, so a guess that drifts
further fails loudly rather than picking a wrong band. The band chosen was the same at
the three points run, and every push figure was unchanged at tt, wire = 1 and ss_hot, wire = 2.

At ff_cold, wire = 1 the band segment measured f_mid 5.9603 GHz instead of 5.9617 (it now comes 2 ns
sooner after power-up), and the push deck's largest step and edge windows follow f_mid. The 100 MHz figures
moved by at most 0.0015 /V (worst 0.3603 against 0.3602, row 0.37), but the step's 1 to 30 MHz figures moved
by up to 0.012 /V (code 224 at 1 MHz: 0.2326 against 0.2446). The step's settled level thus carries about
5 % of numerical spread at ff_cold; it does not set the row (the 100 MHz sinusoid does) but the model's
low-frequency push does.

| corner, wire | M evaluations before / after | band deck M before / after | wall s after |
|---|---|---|---|
| tt, 1 | 28.0 / 27.3 | 3.09 / 2.43 | 179 |
| ss_hot, 2 | 24.7 / 24.1 | 2.51 / 1.90 | 150 |
| ff_cold, 1 | 30.3 / 28.7 | 4.76 / 3.12 | 161 |

Before: the rehearsal on commit abe9dfc (its supply bench is the one on main). After:
`signoff sim signoff/conrill.toml supply --corner C --at wire=W` on commit ad6ac5b, one run at a time on
the shared machine; the band deck's share at tt and ss_hot is the total less the push deck, the same
deck as before. ff_cold, wire = 2 (30.1 M before) and the other two points were not run. The bench of commit 6a8a9c3,
rerun at ff_cold, wire = 1 on the same machine, took 30.34 M and 207 s (after: 161 s).
