<!-- ----------------------------------------------------------------------
     README.md    BHAVI mixer with one-bit IM3 sampler
     ---------------------------------------------------------------------- -->

# BHAVI

BHAVI is a 434 MHz downconversion mixer on SKY130 with a one-bit
statistical sampler on its IF, so that a host chip can read the mixer's
two-tone intermodulation in production and in the field. A passive
double-balanced NMOS quad commutates the RF current into a fully
differential transimpedance amplifier (TIA). A StrongARM comparator with a
second input pair compares the differential IF with a pseudo-random dither
from an 8-bit R-2R DAC once per 17 MHz clock. A 31-bit LFSR, advanced
eight steps per sample, drives the DAC. The host estimates the power
spectrum of the bit record and reads the tones and their third-order
products from it.

## 1 Block diagram

The core is the quad, the TIA and the comparator. Every block shares one
supply (vdd, 1.62 V to 1.98 V) and ground (vss).

```
 434.0 MHz clock --> [lo_buffer] --lop/lon--+
                                            v
 RF, 50 ohm ------------------------> [quad] --bb--> [tia] --ifp/ifn--> [comparator] --bit--> [selftest]
 differential, DC-blocked               \_____________ core ______________/     ^                  |
                                                                                +-- [dither_dac] <--+ dither[7:0]
 17 MHz sample clock --> comparator and selftest
```

## 2 Results

RESULTS

## 3 Tools

The project needs the tools below on the PATH. `signoff` is the project's
sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that every failing item is on the pending
list in `signoff/pending`, and it is not a sign-off.

The following table lists the tools and what each is used for.

| tool | use |
|---|---|
| signoff | runs every bench at the corners and holds each figure to the specification |
| ngspice 45 with XSPICE | simulation of every bench; `ngspice vlnggen` builds the controller for d_cosim |
| Verilator | compiles the SystemVerilog controller for d_cosim |
| tclsh 8.6 | command benches, measurement code and its tests |
| GNU make | the two top-level commands |

The SKY130 kit is read from `$PDK_ROOT/sky130A`.

## 4 Use

The two commands below run on a fresh machine from the project's root.

| command | what it does |
|---|---|
| `make` | builds the controller and runs the whole circuit at typical, printing its figures |
| `make test` | runs the tests of the measurement code, builds the controller, then runs `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the packages it uses, calls `make test` and prints the
pending list. `make corners` runs the whole circuit at all three corners
outside CI.

## 5 Files

The files are laid out as below.

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `bhavi.spice` |
| `rtl/` | SystemVerilog controller (`selftest`, `dither_lfsr`) and the d_cosim wrapper |
| `benches/` | ngspice decks and Tcl command benches |
| `lib/` | measurement code (`measure.tcl`) and shared bench steps (`bench.tcl`) |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table and design notes |
