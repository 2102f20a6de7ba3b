// ---------------------------------------------------------------------------
// record.cpp    Verilator harness writing the streamed and analog records
// ---------------------------------------------------------------------------

#include "Vchannel.h"
#include "verilated.h"

#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

namespace {

// ---------------------------------------------------------------------------
// Record files
// ---------------------------------------------------------------------------
std::string plusarg(const char* name) {
    const std::string prefix = std::string("+") + name + "=";
    const char* match = Verilated::commandArgsPlusMatch(name);
    std::string text = match ? match : "";
    if (text.compare(0, prefix.size(), prefix) != 0) {
        std::fprintf(stderr, "record: +%s=FILE is missing\n", name);
        std::exit(2);
    }
    return text.substr(prefix.size());
}

void write_or_die(std::FILE* file, const void* data, size_t size, const std::string& path) {
    if (size && std::fwrite(data, 1, size, file) != size) {
        std::fprintf(stderr, "record: cannot write %s\n", path.c_str());
        std::exit(1);
    }
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    const std::string bits_path   = plusarg("bits");
    const std::string analog_path = plusarg("analog");

    Vchannel model;
    model.clk   = 0;
    model.rst_n = 0;
    model.start = 0;
    model.eval();

    // -----------------------------------------------------------------------
    // Reset, then one start pulse across a falling edge
    // -----------------------------------------------------------------------
    std::vector<uint8_t> packed;
    std::vector<float>   analog;
    uint64_t streamed = 0;
    uint8_t  byte     = 0;
    bool     finished = false;
    const uint64_t cycle_limit = 70000000ULL;

    for (uint64_t cycle = 0; cycle < cycle_limit && !finished; ++cycle) {
        model.rst_n = cycle >= 2;
        model.start = cycle == 3;

        // rising edge: the model decides
        model.clk = 1;
        model.eval();

        // falling edge: the controller streams the decision
        model.clk = 0;
        model.eval();

        if (model.stream_valid) {
            byte = static_cast<uint8_t>((byte << 1) | (model.stream_data & 1));
            analog.push_back(static_cast<float>(model.decided_if_volts));
            if (++streamed % 8 == 0) {
                packed.push_back(byte);
                byte = 0;
            }
        }
        finished = model.done;
    }
    if (!finished) {
        std::fprintf(stderr, "record: done never rose within %llu clocks\n",
                     static_cast<unsigned long long>(cycle_limit));
        return 1;
    }
    if (streamed % 8)
        packed.push_back(static_cast<uint8_t>(byte << (8 - streamed % 8)));
    model.final();

    // -----------------------------------------------------------------------
    // Files
    // -----------------------------------------------------------------------
    char header[256];
    std::FILE* bits = std::fopen(bits_path.c_str(), "wb");
    std::FILE* wave = std::fopen(analog_path.c_str(), "wb");
    if (!bits || !wave) {
        std::fprintf(stderr, "record: cannot open the record files\n");
        return 1;
    }
    int length = std::snprintf(header, sizeof header,
                               "bhavi-record 1 bits length=%llu seed=%08x clock_hz=%.6f\n",
                               static_cast<unsigned long long>(streamed),
                               static_cast<unsigned>(model.seed), model.clock_hz);
    write_or_die(bits, header, length, bits_path);
    write_or_die(bits, packed.data(), packed.size(), bits_path);
    length = std::snprintf(header, sizeof header,
                           "bhavi-record 1 analog length=%llu clock_hz=%.6f\n",
                           static_cast<unsigned long long>(streamed), model.clock_hz);
    write_or_die(wave, header, length, analog_path);
    write_or_die(wave, analog.data(), analog.size() * sizeof(float), analog_path);
    if (std::fclose(bits) || std::fclose(wave)) {
        std::fprintf(stderr, "record: cannot close the record files\n");
        return 1;
    }
    std::printf("record_length = %llu\n", static_cast<unsigned long long>(streamed));
    return 0;
}
