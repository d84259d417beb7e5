# Conrill register map

## 1 Bus

The register block sits on the logic clock (ckl, the reference inverted). A write takes one ckl rising
edge with `we` high, `addr[4:0]` and `wdata[31:0]` set up before it. `rdata[31:0]` follows `addr`
combinationally. Addresses are word addresses.

A write is refused, and the sticky status bit WR_ERR is set, when the address is unknown or read-only,
when `wdata` has a bit set outside the field, when a value lies outside its field's range (below), or
when a commit would start a channel outside 16.0 to 24.0. A refused write changes nothing else: the
running channel, its lock and the staged values are kept.

## 2 Channel and control

The channel is staged in N_INT and FRAC and takes effect only with a commit, which loads both together,
drops LOCK and OUT_EN on the same edge and restarts the start-up sequence from the range trim pick and the
band search, whatever the sequencer was doing (calibration and band search included). N_INT and FRAC read
back the running channel, not the staged one. After reset the sequencer starts by itself on the reset
channel (23.75, 5.9375 GHz).

The range trim (t2..t0 to the DCO, TUNE.TRIM) is picked before every band search, also one restarted by a
relock: at band 18 and fine code 128 with the bias filter bypassed, three counts of 16 cycles, each after a
24-cycle settle, keep the largest trim whose count lies below the channel's target × (1 + 1/16 + 1/128), or
trim 0 when none does. With PRE_TRIM.EN a search start takes PRE_TRIM.VALUE instead, and a preset start
(CTRL.PRESET) always does, as it takes PRE_BAND and PRE_FINE. A PRE_TRIM write with VALUE outside 0 to 7
is refused, and the running trim is kept.

<!-- generated table begins -->
The table below lists every register with its reset value. It is generated from
`rtl/regmap.toml` by `python3 sw/regmap.py`.

| Addr | Name | Bits | Access | Reset | Range | Description |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | 0 COMMIT | W | 0 | | 1 loads the staged channel and restarts; reads 0 |
| | | 1 RELOCK_EN | RW | 1 | | relock after a loss of lock or of the reference |
| | | 2 PRESET | RW | 0 | | start from the preset registers, without band search or K_DCO measurement |
| | | 3 PRESET_CAL | RW | 0 | | in preset mode, measure k̂ in cal mode instead of taking PRE_KHAT |
| 0x01 | N_INT | 4:0 | RW | 23 | 16 to 24 | integer part of N |
| 0x02 | FRAC | 19:0 | RW | 786432 | | fractional part of N, 2⁻²⁰ (238 Hz) |
| 0x03 | STATUS | 0 LOCK | R | 0 | | lock flag; 0 while the reference monitor sees the reference lost |
| | | 1 OUT_EN | R | 0 | | output buffer enable |
| | | 2 LOL | R/W1C | 0 | | sticky: loss of lock |
| | | 3 REF_LOST | R/W1C | 0 | | sticky: reference lost; reads 1 from the monitor's own domain while it is lost |
| | | 4 CAL_FAIL | R/W1C | 0 | | sticky: converter step or K_DCO outside the corners' range |
| | | 5 ACQ_FAIL | R/W1C | 0 | | sticky: no lock within 4 µs of the MMD's release |
| | | 6 WR_ERR | R/W1C | 0 | | sticky: a write was refused |
| | | 11:8 STATE | R | 1 | | sequencer state (section 4) |
| | | 14:12 WHY | R | 0 | | last failure exit, cleared by a commit |
| 0x04 | PRE_BAND | 4:0 | RW | 16 | | preset band |
| 0x05 | PRE_FINE | 7:0 | RW | 128 | | preset fine word while the loop is open |
| 0x06 | PRE_INTEG | 7:0 | RW | 128 | | preset integrator at loop close, fine LSB |
| 0x07 | PRE_KHAT | 15:0 | RW | 4669 | 1 to 8191 | preset k̂, UI per converter step, Q0.16; at most 8191, since the LMS clamps k̂ to twice the preset and k̂ has 14 bits |
| 0x08 | KP | 15:0 | RW | 4608 | | proportional gain at K_DCO,nominal, fine LSB per UI, Q8.8 (18.0: a = Kp K_DCO,nominal / f_ref = 0.144); the gain unit takes a write within 32 cycles |
| 0x09 | KI | 15:0 | R | 144 | | integral gain at K_DCO,nominal, fine LSB per UI, Q8.8: KP / 32, read-only (0.5625, b = a / 32) |
| 0x0A | PHI_SET | 15:0 | RW | 6554 | | locked interval ref to div_rt as a share of T_ref, Q0.16 (400 ps) |
| 0x0B | KDCO_NOM | 15:0 | RW | 8389 | 1 to 65535 | K_DCO,nominal / f_ref per fine LSB, Q0.20 (2 MHz at 250 MHz) |
| 0x0C | PRE_TRIM | 3:0 VALUE | RW | 4 | 0 to 7 | preset range trim: taken by a preset start, and by a search start with EN |
| | | 4 EN | RW | 0 | | 1: a search start (commit, relock) takes VALUE instead of picking the trim |
| 0x0D | PRE_BSTEP | 7:0 | RW | 0 | 0 to 200 | fine LSB in one band step for a preset start's band re-centring (TUNE.BSTEP of a search start); 0: no re-centring |
| 0x10 | KHAT | 15:0 | R | 0 | | k̂ in use, Q0.16 |
| 0x11 | GDCO | 15:0 | R | 4096 | | g_dco = K_DCO,nominal / K_DCO,measured, Q4.12 |
| 0x12 | TUNE | 4:0 BAND | R | 16 | | DCO band |
| | | 15:8 FINE | R | 128 | | DCO fine word |
| | | 18:16 TRIM | R | 4 | | DCO range trim in use (picked or preset) |
| | | 31:24 BSTEP | R | 0 | | fine LSB in one band step, used by the band re-centring; 0 unknown |
| 0x13 | PHI | 31:0 | R | | | phase error, UI, Q.16, signed |
| 0x14 | INTEG | 31:0 | R | | | integrator, fine LSB, Q.16, signed |
<!-- generated table ends -->

Writing 1 to a sticky bit clears it; a bit whose event recurs in the same cycle stays set.

## 3 Gains

Kp and Ki act on φ = k̂·y − ε_acc − φ_set, so the converter's gain k̂ normalizes both. They are scaled
by g_dco, measured at start-up, and doubled while the loop acquires (until eight cycles in a row have a
16-cycle mean of φ below 0.1 UI; at the shift the integrator takes the proportional part that is
dropped, so the fine word does not jump). A preset start keeps g_dco at 1 and starts on the normal gains.

In lock the band follows temperature. When the integrator leaves codes 48 to 207, the band moves one
step towards it and the integrator moves the other way by the band step in fine LSB, measured in the
band search (the count step between the two final bands, scaled by the measured K_DCO). Band and fine
word change on the same ckl edge, and the next move waits 255 cycles. A preset start has no measured step:
it takes PRE_BSTEP (0: no re-centring), which bring-up copies from TUNE.BSTEP after a search start.

## 4 Sequencer states

The STATE field reads the sequencer's state. The table below gives the codes in their order after a
commit.

| Code | State | What runs |
|---|---|---|
| 0 | IDLE | waiting for a commit (only with the bring-up option of no start after reset) |
| 1 | BAND | range trim pick (section 2), then band search on div_cnt: windows of 8, 8, 8, 16 and 16 cycles, then the two nearest bands at 32 |
| 2 | FEST | fine word from the last count (frequency lock) |
| 3 | CAL | converter in cal mode; k̂ = N / cal_steps |
| 4 | KDIV | k̂ division |
| 5 | KREL | MMD released; loop open at fine + 64 to centre the phase |
| 6 | KLEG | loop open 16 cycles at fine − 64, then 16 at fine + 64; phase ramps read |
| 7 | GDIV | g_dco and the fine word for zero frequency error |
| 8 | REL | MMD held and released aligned to ref, MASH and ε_acc pipeline cleared |
| 9 | ACQ | loop closed, acquisition gains, LMS on |
| 10 | TRACK | locked; every 1,024 cycles at an integer channel, one cal-mode refresh of k̂; band re-centring (section 3) |
| 11 | FAULT | loss of lock or of the reference with RELOCK_EN low: fine word frozen, OUT_EN low |
| 12 | FAIL | CAL_FAIL, or ACQ_FAIL after its one retry: stopped until a commit |
| 13 | REFRESH | the cal-mode refresh: fine word held for 9 cycles |
