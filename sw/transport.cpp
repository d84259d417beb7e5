//------------------------------------------------------------------------------
// transport.cpp  Line protocol over a stream
//------------------------------------------------------------------------------
#include "transport.h"

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <unistd.h>

namespace conrill {

LineTransport::LineTransport(int fd_in, int fd_out) : in_(fd_in), out_(fd_out) {}

std::string LineTransport::request(const std::string &line)
{
    // send
    std::string msg = line + "\n";
    size_t sent = 0;
    while (sent < msg.size()) {
        ssize_t n = ::write(out_, msg.data() + sent, msg.size() - sent);
        if (n < 0 && errno == EINTR)
            continue;
        if (n <= 0)
            throw BusError("bus closed while sending '" + line + "'");
        sent += static_cast<size_t>(n);
    }

    // reply
    size_t end;
    while ((end = buffer_.find('\n')) == std::string::npos) {
        char chunk[256];
        ssize_t n = ::read(in_, chunk, sizeof chunk);
        if (n < 0 && errno == EINTR)
            continue;
        if (n <= 0)
            throw BusError("bus closed before the reply to '" + line + "'");
        buffer_.append(chunk, static_cast<size_t>(n));
    }
    std::string reply = buffer_.substr(0, end);
    buffer_.erase(0, end + 1);
    return reply;
}

void LineTransport::power_up()
{
    std::string reply = request("P");
    if (reply != "OK")
        throw BusError("power up: reply '" + reply + "'");
}

uint32_t LineTransport::read(uint32_t addr)
{
    char line[16];
    std::snprintf(line, sizeof line, "R %02x", addr);
    std::string reply = request(line);
    char *end = nullptr;
    unsigned long value = std::strtoul(reply.c_str(), &end, 16);
    if (reply.size() != 8 || *end != '\0')
        throw BusError(std::string("read of ") + line + ": reply '" + reply + "'");
    return static_cast<uint32_t>(value);
}

void LineTransport::write(uint32_t addr, uint32_t data)
{
    char line[24];
    std::snprintf(line, sizeof line, "W %02x %08x", addr, data);
    std::string reply = request(line);
    if (reply != "OK")
        throw BusError(std::string("write ") + line + ": reply '" + reply + "'");
}

}  // namespace conrill
