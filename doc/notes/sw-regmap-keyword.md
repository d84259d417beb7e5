# Register map: a helper function named `within` did not compile

**Seen.** After the register block's checks were rewritten against the generated constants, Yosys
(`read_slang`) stopped on "expected identifier" at the helper `function automatic logic within(...)`.

**Cause.** `within` is a SystemVerilog keyword (a sequence operator), and the message does not name it.

**Fix.** The helper is `in_range`. A Yosys equivalence check of the rewritten `conrill_regs` against the
committed one (`equiv_make`, `equiv_simple -seq 2`, `equiv_induct`) then proved all 198 equivalence cells,
so the block's behaviour is unchanged bit for bit.
