# Logic: K_DCO ramps called saturated at 1.0 ns at ff_cold, and the start ended in cal_fail

**Seen.** Clean-clone rehearsals of `.ci/run` on commits 47369d8 and 61d5781, model bench at ff_cold,
wire = 1: no lock flag within 6 us at N = 16.0 (and at 16 + 2^-6 on 47369d8), lock_us printed as its 6 us
bound, where the header before its bias filters locked in 1.70 us. The logic stopped in FAIL after its
first K_DCO ramp, 1.12 us from reset.

**First attempt (61d5781).** The architecture asks for a ramp with a saturated sample to be read again, and
the sequencer went straight to cal_fail instead. With two re-reads from a new MMD release, the logic read
the same ramp three times and failed the same way: the release and the 7 centring cycles put each ramp at
the same phase, so a read again repeats a systematic saturation.

**Cause.** The decode calls a window saturated at a fixed 150 stage-1 steps, 1.5 ns at the tt step of
10 ps but 1.0 ns at ff_cold's 6.77 ps. At 4.0 GHz the ramp at c0 - 64 runs from -0.39 to +1.13 ns, so
its 16th sample read as saturated although the converter was linear there. Whether a ramp reaches
1.0 ns depends on c0's error and so on the tuning table near the channel: a 0.2 % move of the table (the
redrawn header) turned a start that passed into one that failed.

**Fix.** rtl/conrill_seq.sv holds sat_lim, 3/8 of the cal count (the steps in one 4 ns period, so
1.5 ns at the measured step), set at each calibration and refresh, 150 until the first; rtl/conrill_core.sv
judges saturation as |y| >= sat_lim. The re-read stays, at most twice, for a ramp that meets a real
saturation. With the parameters measured in the rehearsal of 61d5781, lock_us at the six channels and six
points is 1.688 to 1.764 us (benches/logic.py lock_time_us, recomputed from each point's
model_params.json); the logic bench has a case for each exit of the re-read (a first ramp forced to
saturate, read again and locked within 3 us; every ramp saturated, three ramps and then cal_fail).

**Where the limit sits.** The comparison is made in the core on |y| (equal to stage 1's count in the first-order
decode), and the decode's own fixed-count flag is left unconnected. Moving the limit into the decode as an
input was tried: `make rtl-synth` then spent over 7 and 12 minutes in ABC in two runs, against 2 min 55 s with
the comparison in the core, so it was not kept.

