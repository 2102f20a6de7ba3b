// ---------------------------------------------------------------------------
// gain.cpp    Verilator harness printing the analog front's figures
// ---------------------------------------------------------------------------

#include "Vchannel_front.h"
#include "verilated.h"

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);

    // The front has no clock: one evaluation settles it, and its final
    // block prints the figures.
    Vchannel_front front;
    front.eval();
    front.final();
    return 0;
}
