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

Every figure below comes from one run of `.ci/run` on a clean clone of
commit cc2bfb7, in which `signoff run signoff/bhavi.toml` simulated the
schematic at the three corners tt, ss_cold and ff_hot. No block is drawn
yet, so no figure comes from an extracted layout, and the channel model
does not exist yet. The run's verdict is `SIGNOFF OPEN`: every failing
item stands on the pending list. The whole-circuit rows come from the
twotone bench, which runs the whole circuit twice side by side with the
controller acting through d_cosim.

The following table lists the rows of the specification and the project's
own rows, each with its worst figure over the corners.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| conversion gain (dB) | 14 to 20 | 18.77 | 18.40 | 18.50 | met |
| IIP3 at -25 dBm per tone (dBm) | at least 2 | 7.50 | 3.35 | 7.16 | met |
| IIP3 loss from the clocked sampler (dB) | at most 0.5 | 0.00 | 0.00 | 0.00 | met |
| supply power (mW) | at most 15 at tt | 7.50 | | | met |
| sampler errors, 50 decisions | 0 | 0 | 0 | 0 | met |
| TIA differential phase margin (deg) | at least 55 | 77.5 | 82.4 | 73.7 | met |
| TIA common-mode phase margin (deg) | at least 50 | 61.4 | 64.1 | 63.0 | met |
| TIA start-up after a 1 us ramp (us) | at most 5 | 1.70 | 3.03 | 1.88 | met |
| TIA start-up after a 1 ms ramp from vdd (us) | at most 5 | 0 | 0 | 0 | met |
| TIA recovery from outputs at vdd (us) | at most 5 | 2.15 | 3.76 | 1.63 | met |
| dither full scale, differential (V) | at least 0.90 | 1.050 | 0.944 | 1.156 | met |
| dither major-carry DNL (LSB) | -0.1 to 0.1 | 0.000 | -0.005 | -0.007 | met |
| dither settling to 1/4 LSB (ns) | at most 45 | 36.1 | 44.6 | 28.3 | met |
| 870 MHz product at the comparator (dBc) | at most -80 | -93.9 | -101.8 | -86.7 | met |
| sampled against continuous IM3 (dB) | -0.5 to 0.5 | 0.44 | -0.12 | 0.16 | met |
| comparator decision at 1 mV (ns) | at most 5 | 0.91 | 2.38 | 0.64 | met |
| LO duty cycle (%) | 48 to 52 | 49.4 | 50.9 | 49.1 | met |
| LO rise, 10 to 90% (ps) | at most 120 | 37.3 | 42.7 | 35.4 | met |
| LO fall, 90 to 10% (ps) | at most 120 | 31.1 | 36.3 | 31.7 | met |
| LO skew between phases (ps) | at most 10 | 3.7 | 10.6 | 8.0 | open |
| comparator threshold INL, five mismatch samples at tt (LSB) | at most 0.25 | 0.40 and 0.80 in two samples, three searches out of range | | | open |
| DSB noise figure, stretch (dB) | at most 12 | 11.82 | 12.35 | 11.44 | missed |
| input P1dB, stretch (dBm) | at least -8 | -10.2 | -13.6 | -8.5 | missed |
| model IM3 and gain agreement | 2 dB, 0.5 dB | | | | not built |
| controller bench, reset test and flow | | | | | not built |

The noise figure is an estimate from .noise with the quad held in each LO
phase, because ngspice has no periodic noise analysis. The P1dB stretch
row is out of reach with the output common mode at vdd/3, as the design
review found. The open rows and every part not built yet are listed with
their reasons in `signoff/pending`, which `.ci/run` prints.

One twotone run (two circuits, 3 us each, largest step 20 ps) took 863 s
of wall-clock time in its single-threaded ngspice process at tt in the
same CI run, against a target of 12 min, which it misses. The whole `.ci/run` took 15 min on 8 cores.

The plots below were made by `doc/plots.py` from the twotone run at tt of
the same CI run.

![IF spectrum](doc/twotone_spectrum.png)

![Sampler inputs and decisions](doc/twotone_sampler.png)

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
