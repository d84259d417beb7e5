# Conrill bring-up software

The bring-up software drives the loop through the register block of `doc/registers.md`. It consists of
a C++17 driver (`conrill_driver.h`), a bus transport interface (`transport.h`), a bring-up program
(`bringup.cpp`) and the register map header `conrill_regs.h`, which `sw/regmap.py` generates from
`rtl/regmap.toml` together with the register block's constants and the document's table. It builds with
`make -C sw` (g++, no target-specific flags) into `build/sw/conrill_bringup`.

## 1 Bring-up sequence

The program powers the block up (reset released), reads every register that the block holds and compares
it with its reset value, then brings the loop up on each channel given, in turn. For each channel it
clears the sticky status bits, writes N_INT and FRAC, and commits with the mode bits that CTRL holds.
STATUS is read after each of these writes, and the first write refused (WR_ERR) ends the run, so a refused
N_INT is never followed by a commit. The program then polls STATUS until LOCK is set, CAL_FAIL is set, or
the sequencer stops in FAIL. An ACQ_FAIL seen while the sequencer retries is reported and the wait goes
on. After lock it reads back k̂ (KHAT), g_dco (GDCO) and the DCO codes (TUNE).

```
conrill_bringup --bus-fd FD [--polls N] N_INT:FRAC [N_INT:FRAC ...]
```

The wait is bounded by the number of polls (default 4,000). Each poll is one bus access. On the cycle
bench below an access takes one reference cycle (4 ns), so the default covers a start with one
acquisition retry (about 11 µs) with margin. The table below gives the exit codes.

| Exit | Meaning | Message |
|---|---|---|
| 0 | locked on every channel | |
| 1 | usage | usage text |
| 2 | bus error, or a reset value that differs from the map | the access or register |
| 3 | channel refused | the refused status and the running channel, which is kept |
| 4 | no lock within the polls | STATUS at the last poll |
| 5 | CAL_FAIL | STATUS |
| 6 | ACQ_FAIL after the sequencer's retry | STATUS |
| 7 | FAIL with no reason bit | STATUS |

The results are printed as `name = value` lines (`k_hat_q16`, `k_hat`, `g_dco_q12`, `g_dco`, `band`,
`fine`, `polls`, `refused_status`, `running`).

## 2 Transport

A `Transport` performs one bus access a call and releases the reset. `LineTransport` carries the accesses
over a connected stream, one request line an access, all numbers in hexadecimal. The table below gives the
requests.

| Request | Reply | Access |
|---|---|---|
| `P` | `OK` | reset asserted, then released |
| `R aa` | `dddddddd` | read of address aa |
| `W aa dddddddd` | `OK` | write |

## 3 Test against the logic and the cycle plant

`tests/test_bringup.py` builds the program and the logic (`rtl/`, top `conrill_core`) and runs the cocotb
module `sw/bringup_sim.py` on Icarus. It steps the cycle plant of `model/plant.py` with the tt parameters
of `tests/cases/logic_plant_tt.json`, as the logic bench does, and serves the program over a socket pair,
one reference cycle an access. The true k̂ is the plant's converter step over T_DCO, and the true g_dco is
K_DCO,nominal over the plant's slope between the two fine codes that the sequencer used for its K_DCO
measurement. The read-backs must agree within 2 % for k̂ (the architecture's cal-mode accuracy) and 1 %
for g_dco (its K_DCO accuracy).

The table below gives the read-backs of `python3 -m pytest -q tests/test_bringup.py` (plant seed 1,
commit 19dbf5b in a clean clone, 2026-12-20 23:36, 8 passed and 1 expected failure, 7.7 s with the
builds), and the worst errors with `BRINGUP_SEEDS` set to seeds 1 to 8 and 9 to 40 (commit fd9bae9, 120
bring-ups in 8.5 s and 25.7 s; it differs from 19dbf5b only in documents, the listed seed-19 case, and
the program's reading of numbers, which now refuses octal and hexadecimal arguments).

| Channel N | Lock, polls | k̂ read | k̂ true | Error | g_dco read | g_dco true | Error | Worst k̂, g_dco, seeds 1 to 40 |
|---|---|---|---|---|---|---|---|---|
| 16 + 2⁻⁶ | 416 | 0.037216 | 0.037236 | −0.05 % | 1.80420 | 1.79678 | +0.41 % | −0.34 %, −0.67 % |
| 20.5 + 2⁻⁶ | 416 | 0.047714 | 0.047699 | +0.03 % | 1.42285 | 1.41183 | +0.78 % | −0.29 %, +1.33 % |
| 23.75 | 416 | 0.055267 | 0.055219 | +0.09 % | 1.23438 | 1.23046 | +0.32 % | +0.45 %, +1.07 % |

Five of the 120 g_dco read-backs over seeds 1 to 40 lie outside 1 %, because the K_DCO legs resolve one
converter step in about 180 (`doc/notes/sw-gdco-resolution.md`). Seed 19 at 20.5 + 2⁻⁶ (+1.33 %) stays in
the test as a strict expected failure.

The error cases exit as follows in the same run.

| Case | Exit | Message |
|---|---|---|
| 20.5 + 2⁻⁶, then 24 + 2⁻²⁰ | 3 | channel 24:1 refused (STATUS 0x00000a43 LOCK OUT_EN WR_ERR STATE TRACK); running channel 20:540672 kept |
| 23.75, then N_INT = 25 | 3 | channel 25:0 refused (STATUS 0x00000a43 LOCK OUT_EN WR_ERR STATE TRACK); running channel 23:786432 kept |
| 23.75 with 100 polls | 4 | no lock within 100 polls (STATUS 0x00000100 STATE BAND) |
| converter words stuck | 5 | calibration failed (STATUS 0x00000c10 CAL_FAIL STATE FAIL) |
| converter noise 300 ps rms from ACQ | 6 | no lock after the acquisition retry (STATUS 0x00000c20 ACQ_FAIL STATE FAIL), after 2,734 polls and one retry |

In both refused cases the bench itself reads the running channel and the lock flag after the program ends
and finds the first channel running and locked.
