//------------------------------------------------------------------------------
// conrill_driver.cpp  Conrill register driver
//------------------------------------------------------------------------------
#include "conrill_driver.h"

#include <cstdio>

namespace conrill {

namespace st = regs::status;

constexpr uint32_t sticky = st::lol.mask() | st::ref_lost.mask() | st::cal_fail.mask() | st::acq_fail.mask() |
                            st::wr_err.mask();

// ---- power up ------------------------------------------------------------------------------------
void Pll::power_up()
{
    bus_.power_up();
}

std::vector<std::string> Pll::reset_mismatches()
{
    std::vector<std::string> bad;
    for (const auto &reg : regs::registers) {
        if (!reg.held)
            continue;
        uint32_t value = bus_.read(reg.addr);
        if (value != reg.reset) {
            char line[96];
            std::snprintf(line, sizeof line, "%s reads 0x%08x, reset value 0x%08x", reg.name, value, reg.reset);
            bad.emplace_back(line);
        }
    }
    return bad;
}

// ---- channel -------------------------------------------------------------------------------------
bool Pll::refused(uint32_t &status)
{
    status = bus_.read(st::addr);
    return st::wr_err.get(status) != 0;
}

bool Pll::program(const Channel &channel, uint32_t &status)
{
    bus_.write(st::addr, sticky);

    // A refused N_INT followed by an accepted FRAC and a commit would start a channel nobody asked for, so
    // every write is checked before the next.
    bus_.write(regs::n_int::addr, regs::n_int::value.put(channel.n_int));
    if (refused(status))
        return false;
    bus_.write(regs::frac::addr, regs::frac::value.put(channel.frac));
    if (refused(status))
        return false;

    // commit with the mode bits in place
    uint32_t ctrl = bus_.read(regs::ctrl::addr);
    bus_.write(regs::ctrl::addr, ctrl | regs::ctrl::commit.put(1));
    return !refused(status);
}

bool Pll::preset_trim(uint32_t value, uint32_t &status)
{
    namespace pt = regs::pre_trim;
    bus_.write(st::addr, sticky);
    if (value > pt::value.ones()) {
        // would spill into EN: never sent
        status = bus_.read(st::addr);
        return false;
    }
    bus_.write(pt::addr, pt::value.put(value) | pt::en.put(1));
    return !refused(status);
}

Wait Pll::wait_lock(unsigned max_polls)
{
    Wait w{Outcome::timeout, 0, 0, false};
    while (w.polls < max_polls) {
        w.status = bus_.read(st::addr);
        ++w.polls;
        if (st::lock.get(w.status)) {
            w.outcome = Outcome::locked;
            return w;
        }
        if (st::cal_fail.get(w.status)) {
            w.outcome = Outcome::cal_fail;
            return w;
        }
        if (st::state.get(w.status) == regs::status::state_fail) {
            w.outcome = st::cal_fail.get(w.status)   ? Outcome::cal_fail
                        : st::acq_fail.get(w.status) ? Outcome::acq_fail
                                                     : Outcome::stopped;
            return w;
        }
        if (st::acq_fail.get(w.status))
            w.retried = true;
    }
    return w;
}

// ---- read-back -----------------------------------------------------------------------------------
uint32_t Pll::status()
{
    return bus_.read(st::addr);
}

Channel Pll::running()
{
    uint32_t n_int = regs::n_int::value.get(bus_.read(regs::n_int::addr));
    uint32_t frac = regs::frac::value.get(bus_.read(regs::frac::addr));
    return {n_int, frac};
}

uint32_t Pll::k_hat_raw()
{
    return regs::khat::value.get(bus_.read(regs::khat::addr));
}

uint32_t Pll::g_dco_raw()
{
    return regs::gdco::value.get(bus_.read(regs::gdco::addr));
}

uint32_t Pll::tune()
{
    return bus_.read(regs::tune::addr);
}

uint32_t Pll::trim()
{
    return regs::tune::trim.get(bus_.read(regs::tune::addr));
}

std::string Pll::describe(uint32_t status)
{
    char head[16];
    std::snprintf(head, sizeof head, "0x%08x", status);
    std::string text = head;
    const struct {
        const regs::Field &field;
        const char *name;
    } bits[] = {{st::lock, "LOCK"},         {st::out_en, "OUT_EN"},     {st::lol, "LOL"},
                {st::ref_lost, "REF_LOST"}, {st::cal_fail, "CAL_FAIL"}, {st::acq_fail, "ACQ_FAIL"},
                {st::wr_err, "WR_ERR"}};
    for (const auto &b : bits)
        if (b.field.get(status))
            text += std::string(" ") + b.name;
    uint32_t code = st::state.get(status);
    text += std::string(" STATE ") + (code < st::state_count ? st::state_names[code] : "?");
    return text;
}

}  // namespace conrill
