// ---------------------------------------------------------------------------
// logic_bench.cpp    self-checking controller bench around the channel model
// ---------------------------------------------------------------------------

#include "Vchannel.h"
#include "verilated.h"

#include <cstdint>
#include <cstdio>
#include <cstdlib>

namespace {

// ---------------------------------------------------------------------------
// Reference controller
// ---------------------------------------------------------------------------
// Written from the datasheet's timing, step by step, apart from the RTL's
// leap-forward: every register moves on the falling edge.
struct Reference {
    uint32_t seed;
    uint64_t length;
    uint32_t state     = 0;
    bool     recording = false;
    uint64_t count     = 0;
    bool     data      = false;
    bool     valid     = false;
    bool     done      = false;

    void reset() {
        state     = seed;
        recording = false;
        count     = 0;
        data      = false;
        valid     = false;
        done      = false;
    }

    static uint32_t step(uint32_t value) {
        const uint32_t feedback = ((value >> 30) ^ (value >> 27)) & 1u;
        return ((value << 1) & 0x7FFFFFFFu) | feedback;
    }

    void falling_edge(bool start, bool decision) {
        if (start && !recording) {
            state     = seed;
            recording = true;
            count     = 0;
            valid     = false;
            done      = false;
            return;
        }
        for (int i = 0; i < 8; ++i)
            state = step(state);
        if (!recording)
            return;
        if (count == length) {
            recording = false;
            valid     = false;
            done      = true;
            return;
        }
        data  = decision;
        valid = true;
        ++count;
    }

    unsigned code() const { return state & 0xFFu; }
};

// ---------------------------------------------------------------------------
// Bench
// ---------------------------------------------------------------------------
struct Bench {
    Vchannel  model;
    Reference reference;
    uint64_t  failures = 0;
    uint64_t  cycles   = 0;

    void fail(const char* what) {
        if (failures < 10)
            std::printf("logic_bench: clock %llu: %s\n", static_cast<unsigned long long>(cycles), what);
        ++failures;
    }

    void compare() {
        if (model.dither != reference.code())
            fail("dither code differs from the reference LFSR");
        if (static_cast<bool>(model.stream_valid) != reference.valid)
            fail("stream_valid differs");
        if (reference.valid && static_cast<bool>(model.stream_data) != reference.data)
            fail("streamed bit differs from the model's decision");
        if (static_cast<bool>(model.done) != reference.done)
            fail("done differs");
    }

    // One sample clock: the model decides on the rising edge and the
    // controller streams on the falling one.
    void clock(bool start) {
        model.start = start;
        model.clk   = 1;
        model.eval();
        const bool decision = model.sample_bit;
        model.clk = 0;
        model.eval();
        reference.falling_edge(start, decision);
        ++cycles;
        compare();
    }

    void reset() {
        model.rst_n = 0;
        model.eval();
        reference.reset();
        compare();
        model.rst_n = 1;
        model.eval();
    }

    // Clocks until done rises, with an optional start part way; returns
    // the number of bits streamed
    uint64_t record(uint64_t start_at, uint64_t limit) {
        clock(true);
        uint64_t streamed = 0;
        for (uint64_t i = 1; i < limit && !model.done; ++i) {
            clock(i == start_at);
            streamed += model.stream_valid;
        }
        return streamed;
    }
};

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    if (argc < 2) {
        std::fprintf(stderr, "logic_bench: record length missing\n");
        return 2;
    }
    const uint64_t length = std::strtoull(argv[1], nullptr, 10);

    Bench bench;
    bench.model.clk   = 0;
    bench.model.start = 0;
    bench.model.rst_n = 1;
    bench.model.eval();
    bench.reference.seed   = bench.model.seed;
    bench.reference.length = length;

    // -----------------------------------------------------------------------
    // Reset, then the LFSR running free with no record
    // -----------------------------------------------------------------------
    bench.reset();
    if (bench.model.dither != (bench.reference.seed & 0xFFu))
        bench.fail("dither after reset is not the seed's low byte");
    for (int i = 0; i < 100; ++i)
        bench.clock(false);

    // -----------------------------------------------------------------------
    // Full record with a start part way through it, which is ignored
    // -----------------------------------------------------------------------
    const uint64_t limit = length + 10;
    uint64_t streamed = bench.record(length / 2, limit);
    if (streamed != length)
        bench.fail("first record's length differs from RECORD_LENGTH");
    if (!bench.model.done)
        bench.fail("done did not rise after the first record");
    for (int i = 0; i < 50; ++i)
        bench.clock(false);
    if (!bench.model.done)
        bench.fail("done did not hold until the next start");

    // -----------------------------------------------------------------------
    // Reset part way through a record
    // -----------------------------------------------------------------------
    bench.clock(true);
    for (int i = 0; i < 1000; ++i)
        bench.clock(false);
    bench.reset();
    if (bench.model.stream_valid || bench.model.done)
        bench.fail("reset did not end the record");
    for (int i = 0; i < 100; ++i)
        bench.clock(false);

    // -----------------------------------------------------------------------
    // A new record after the reset
    // -----------------------------------------------------------------------
    streamed = bench.record(0, limit);
    if (streamed != length)
        bench.fail("record after the reset differs from RECORD_LENGTH");
    if (!bench.model.done)
        bench.fail("done did not rise after the record that followed the reset");

    bench.model.final();
    std::printf("record_length = %llu\n", static_cast<unsigned long long>(length));
    std::printf("clocks = %llu\n", static_cast<unsigned long long>(bench.cycles));
    std::printf("failures = %llu\n", static_cast<unsigned long long>(bench.failures));
    return 0;
}
