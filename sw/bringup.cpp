//------------------------------------------------------------------------------
// bringup.cpp  Conrill bring-up: power up, channel, lock, read-back
//------------------------------------------------------------------------------
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "conrill_driver.h"

using conrill::Channel;
using conrill::Outcome;
using conrill::Pll;

namespace {

// ---- exit codes ----------------------------------------------------------------------------------
constexpr int ok_exit       = 0;
constexpr int usage_exit    = 1;
constexpr int bus_exit      = 2;
constexpr int refused_exit  = 3;
constexpr int timeout_exit  = 4;
constexpr int cal_fail_exit = 5;
constexpr int acq_fail_exit = 6;
constexpr int stopped_exit  = 7;

// A poll is one bus access. On the cycle bench an access takes one reference cycle (4 ns), so the default
// covers a start with one acquisition retry (about 11 us) with margin.
constexpr unsigned default_polls = 4000;

const char *usage =
    "usage: conrill_bringup --bus-fd FD [--polls N] [--trim K] N_INT:FRAC [[--trim K] N_INT:FRAC ...]\n"
    "  brings the loop up on each channel in turn (FRAC in 2^-20) and reads back k_hat, g_dco and the trim;\n"
    "  --trim presets the range trim (0..7) for the channels after it, which then skip the trim pick\n"
    "  exit: 0 locked, 1 usage, 2 bus or reset value, 3 channel or trim refused, 4 no lock within N polls,\n"
    "        5 cal_fail, 6 acq_fail, 7 stopped in FAIL with no reason bit\n";

bool parse_uint(const char *text, unsigned long &value)
{
    char *end = nullptr;
    value = std::strtoul(text, &end, 10);
    return *text != '\0' && *end == '\0' && text[0] != '-';
}

bool parse_channel(const char *text, Channel &channel)
{
    std::string s = text;
    size_t colon = s.find(':');
    unsigned long n_int, frac;
    if (colon == std::string::npos || !parse_uint(s.substr(0, colon).c_str(), n_int) ||
        !parse_uint(s.substr(colon + 1).c_str(), frac) || n_int > 0xffffffffUL || frac > 0xffffffffUL)
        return false;
    channel = {static_cast<uint32_t>(n_int), static_cast<uint32_t>(frac)};
    return true;
}

int fail(int code, const std::string &message)
{
    std::fprintf(stderr, "conrill_bringup: %s\n", message.c_str());
    return code;
}

// A step: a channel, with the trim preset written before it (negative: none).
struct Step {
    Channel channel;
    long    trim;
};

// ---- trim preset ---------------------------------------------------------------------------------
int preset_trim(Pll &pll, unsigned long value)
{
    std::printf("trim_preset = %lu\n", value);
    uint32_t status = 0;
    uint32_t before = pll.trim();
    if (pll.preset_trim(static_cast<uint32_t>(value > 0xffffffffUL ? 0xffffffffUL : value), status))
        return ok_exit;
    uint32_t after = pll.trim();
    std::printf("refused_status = %s\n", Pll::describe(status).c_str());
    std::printf("running_trim = %u\n", after);
    char line[160];
    std::snprintf(line, sizeof line, "trim preset %lu refused (STATUS %s); running trim %u%s", value,
                  Pll::describe(status).c_str(), after, after == before ? " kept" : ", NOT the one before");
    return fail(refused_exit, line);
}

// ---- one channel ---------------------------------------------------------------------------------
int bring_up(Pll &pll, const Channel &channel, const Channel *previous, unsigned max_polls)
{
    std::printf("channel = %u:%u (N = %.9f)\n", channel.n_int, channel.frac, channel.n());

    uint32_t status = 0;
    if (!pll.program(channel, status)) {
        Channel kept = pll.running();
        uint32_t now = pll.status();
        std::printf("refused_status = %s\n", Pll::describe(status).c_str());
        std::printf("running = %u:%u\n", kept.n_int, kept.frac);
        std::printf("running_status = %s\n", Pll::describe(now).c_str());
        char line[160];
        std::snprintf(line, sizeof line, "channel %u:%u refused (STATUS %s); running channel %u:%u",
                      channel.n_int, channel.frac, Pll::describe(status).c_str(), kept.n_int, kept.frac);
        std::string message = line;
        if (previous && (kept.n_int != previous->n_int || kept.frac != previous->frac))
            message += ", NOT the one brought up before";
        else if (previous)
            message += " kept";
        return fail(refused_exit, message);
    }

    conrill::Wait w = pll.wait_lock(max_polls);
    std::printf("polls = %u\n", w.polls);
    if (w.retried)
        std::printf("acq_retry = 1\n");
    switch (w.outcome) {
    case Outcome::locked:
        break;
    case Outcome::timeout:
        return fail(timeout_exit, "no lock within " + std::to_string(max_polls) + " polls (STATUS " +
                                      Pll::describe(w.status) + ")");
    case Outcome::cal_fail:
        return fail(cal_fail_exit, "calibration failed (STATUS " + Pll::describe(w.status) + ")");
    case Outcome::acq_fail:
        return fail(acq_fail_exit, "no lock after the acquisition retry (STATUS " + Pll::describe(w.status) + ")");
    case Outcome::stopped:
        return fail(stopped_exit, "sequencer stopped with no reason bit (STATUS " + Pll::describe(w.status) + ")");
    }

    // read-back
    uint32_t k = pll.k_hat_raw();
    uint32_t g = pll.g_dco_raw();
    uint32_t tune = pll.tune();
    std::printf("status = %s\n", Pll::describe(w.status).c_str());
    std::printf("k_hat_q16 = %u\n", k);
    std::printf("k_hat = %.6f\n", Pll::k_hat(k));
    std::printf("g_dco_q12 = %u\n", g);
    std::printf("g_dco = %.5f\n", Pll::g_dco(g));
    std::printf("band = %u\n", conrill::regs::tune::band.get(tune));
    std::printf("fine = %u\n", conrill::regs::tune::fine.get(tune));
    std::printf("trim = %u\n", conrill::regs::tune::trim.get(tune));
    return ok_exit;
}

}  // namespace

// ---- main ----------------------------------------------------------------------------------------
int main(int argc, char **argv)
{
    long fd = -1;
    unsigned max_polls = default_polls;
    long trim = -1;
    std::vector<Step> steps;
    for (int i = 1; i < argc; ++i) {
        unsigned long value;
        if (!std::strcmp(argv[i], "--bus-fd") && i + 1 < argc && parse_uint(argv[i + 1], value)) {
            fd = static_cast<long>(value);
            ++i;
        } else if (!std::strcmp(argv[i], "--polls") && i + 1 < argc && parse_uint(argv[i + 1], value) && value) {
            max_polls = static_cast<unsigned>(value);
            ++i;
        } else if (!std::strcmp(argv[i], "--trim") && i + 1 < argc && parse_uint(argv[i + 1], value) &&
                   value <= 0x7fffffffUL) {
            trim = static_cast<long>(value);
            ++i;
        } else {
            Channel c;
            if (!parse_channel(argv[i], c)) {
                std::fprintf(stderr, "conrill_bringup: cannot read '%s'\n%s", argv[i], usage);
                return usage_exit;
            }
            steps.push_back({c, trim});
            trim = -1;
        }
    }
    if (fd < 0 || steps.empty() || trim >= 0) {
        std::fputs(usage, stderr);
        return usage_exit;
    }

    conrill::LineTransport bus(static_cast<int>(fd), static_cast<int>(fd));
    Pll pll(bus);
    try {
        pll.power_up();
        std::vector<std::string> bad = pll.reset_mismatches();
        for (const auto &line : bad)
            std::fprintf(stderr, "conrill_bringup: after power up %s\n", line.c_str());
        if (!bad.empty())
            return bus_exit;
        std::printf("power_up = reset values read back\n");

        const Channel *previous = nullptr;
        for (const auto &s : steps) {
            int rc = s.trim >= 0 ? preset_trim(pll, static_cast<unsigned long>(s.trim)) : ok_exit;
            if (rc == ok_exit)
                rc = bring_up(pll, s.channel, previous, max_polls);
            std::fflush(stdout);
            if (rc != ok_exit)
                return rc;
            previous = &s.channel;
        }
    } catch (const conrill::BusError &e) {
        return fail(bus_exit, std::string("bus: ") + e.what());
    }
    return ok_exit;
}
