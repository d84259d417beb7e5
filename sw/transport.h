//------------------------------------------------------------------------------
// transport.h  Register bus access for the Conrill driver
//------------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>

namespace conrill {

class BusError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One call is one bus access, except power_up.
class Transport {
public:
    virtual ~Transport() = default;
    virtual void power_up() = 0;                       // rst_n held, then released
    virtual uint32_t read(uint32_t addr) = 0;
    virtual void write(uint32_t addr, uint32_t data) = 0;
};

// Line protocol on a connected stream (socket or pipe pair): one request line an access.
//   P            power up           -> OK
//   R aa         read               -> dddddddd
//   W aa dddddddd write             -> OK
// All numbers hexadecimal; any other reply is a bus error.
class LineTransport : public Transport {
public:
    LineTransport(int fd_in, int fd_out);
    void power_up() override;
    uint32_t read(uint32_t addr) override;
    void write(uint32_t addr, uint32_t data) override;

private:
    std::string request(const std::string &line);

    int in_;
    int out_;
    std::string buffer_;
};

}  // namespace conrill
