//------------------------------------------------------------------------------
// conrill_driver.h  Conrill register driver: channel, lock, read-back
//------------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "conrill_regs.h"
#include "transport.h"

namespace conrill {

struct Channel {
    uint32_t n_int;
    uint32_t frac;                                      // 2^-20
    double n() const { return n_int + frac / 1048576.0; }
};

enum class Outcome { locked, timeout, cal_fail, acq_fail, stopped };

struct Wait {
    Outcome  outcome;
    unsigned polls;                                     // STATUS reads spent
    uint32_t status;                                    // the last one
    bool     retried;                                   // ACQ_FAIL seen once, the sequencer retried
};

class Pll {
public:
    explicit Pll(Transport &bus) : bus_(bus) {}

    // power up
    void power_up();
    std::vector<std::string> reset_mismatches();        // held registers whose reset value differs

    // channel: false at the first refused write, with STATUS after it in `status`
    bool program(const Channel &channel, uint32_t &status);
    Wait wait_lock(unsigned max_polls);

    // range trim for the starts that follow: false when refused (a value outside the field is refused here,
    // one outside 0..7 by the logic with WR_ERR), with STATUS after it in `status`
    bool preset_trim(uint32_t value, uint32_t &status);

    // read-back
    uint32_t status();
    Channel running();
    uint32_t k_hat_raw();                               // Q0.16, UI per converter step
    uint32_t g_dco_raw();                               // Q4.12
    uint32_t tune();
    uint32_t trim();                                    // range trim in use
    static double k_hat(uint32_t raw) { return raw / 65536.0; }
    static double g_dco(uint32_t raw) { return raw / 4096.0; }
    static std::string describe(uint32_t status);

private:
    bool refused(uint32_t &status);

    Transport &bus_;
};

}  // namespace conrill
