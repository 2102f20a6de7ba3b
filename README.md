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

The core is the quad, the TIA and the comparator, drawn as one cell. Every
block shares one supply (vdd, 1.62 V to 1.98 V) and ground (vss).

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
commit b6a94a3, in which `signoff run` simulated the three corners tt,
ss_cold and ff_hot. The core is drawn, and every bench that holds it
simulates its extraction (capacitance only). The LO buffer and the DAC
are not drawn and stay schematic, which is why signoff labels the
whole-circuit rows "on the schematic". The IIP3 loss from the sampler
compares two circuits that the twotone bench builds from the block
schematics, one with the sampler and one with none connected. The channel
model does not exist yet. The verdicts are `SIGNOFF OPEN` for
`signoff/bhavi.toml`, in which every failing item stands on the pending
list, and `SIGNOFF PASS` for `signoff/core.toml`.

The following table lists the rows of the specification and the project's
own rows, each with its figure at every corner. Rows measured with
mismatch give the worst of their five samples.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| conversion gain (dB) | 14 to 20 | 18.89 | 18.69 | 18.57 | extracted core | met |
| IIP3 at -25 dBm per tone (dBm) | at least 2 | 11.99 | 9.67 | 12.15 | extracted core | met |
| IIP3 loss from connecting the clocked sampler (dB) | at most 0.5 | 0.16 | 0.19 | 0.40 | block schematics | met |
| supply power (mW) | at most 15 at tt | 8.39 |  |  | extracted core | met |
| sampler errors, 50 decisions | 0 | 0 | 0 | 0 | extracted core | met |
| TIA differential phase margin (deg) | at least 55 | 70.6 | 60.4 | 73.6 | extracted core | met |
| TIA common-mode phase margin (deg) | at least 50 | 76.5 | 83.0 | 71.3 | extracted core | met |
| TIA start-up after a 1 us ramp (us) | at most 5 | 1.77 | 1.90 | 1.75 | extracted core | met |
| DSB noise figure, stretch (dB) | at most 12 | 11.68 | 11.48 | 11.87 | extracted core | met, stretch |
| input P1dB, stretch (dBm) | at least -8 | -7.73 | -8.66 | -7.11 | extracted core | missed, stretch |
| TIA start-up after a 1 ms ramp from vdd (us) | at most 5 | 0.00 | 0.00 | 0.00 | extracted core | met |
| TIA recovery from outputs at vdd (us) | at most 5 | 1.66 | 1.71 | 1.63 | extracted core | met |
| IIP3 from -20 dBm less IIP3 from -25 dBm (dB) | -1 to 1 | -0.45 | 0.01 | -0.64 | extracted core | met |
| dither headroom, five mismatch samples at ss_cold (mV) | at least 0 |  | 199.3 |  | extracted core | met |
| comparator threshold INL, five mismatch samples (LSB) | at most 0.25 | 0.093 | 0.160 |  | schematic | met |
| 870.0 MHz product at the stopped taps (dBc) | at most -80 | -124.5 | -137.4 | -112.5 | extracted core | met |
| 865.5 MHz product at the stopped taps (dBc) | at most -80 | -133.2 | -145.2 | -121.4 | extracted core | met |
| sampled against continuous IM3, worst of 16 phases (dB) | -0.5 to 0.5 | 0.08 | -0.03 | -0.18 | extracted core | met |
| dither full scale, differential (V) | at least 0.90 | 1.050 | 0.944 | 1.156 | schematic | met |
| dither major-carry DNL (LSB) | -0.1 to 0.1 | 0.000 | -0.005 | -0.007 | schematic | met |
| dither settling to 1/4 LSB (ns) | at most 45 | 30.5 | 38.7 | 23.2 | schematic | met |
| comparator decision at 1 mV (ns) | at most 5 | 1.63 | 3.99 | 1.07 | schematic | met |
| LO duty cycle (%) | 48 to 52 | 49.5 | 50.9 | 49.1 | buffer schematic, core extracted | met |
| LO rise, 10 to 90% (ps) | at most 120 | 40.3 | 46.8 | 38.2 | buffer schematic, core extracted | met |
| LO fall, 90 to 10% (ps) | at most 120 | 32.6 | 37.8 | 33.5 | buffer schematic, core extracted | met |
| LO skew between phases (ps) | at most 10 | 4.4 | 10.6 | 8.6 | buffer schematic, core extracted | open |
| TIA differential phase margin, core configuration alone (deg) | at least 55 | 70.6 | 60.4 | 73.6 | extracted core | met |
| model IM3 and gain agreement | 2 dB, 0.5 dB | | | | | not built |
| controller bench, reset test and flow | | | | | | not built |

The noise figure is an estimate from .noise with the quad held in each LO
phase, because ngspice has no periodic noise analysis, and the bench maps
every fixed-width poly resistor to the generic model so that it makes
noise. The P1dB stretch row is missed at ss_cold, where the output common
mode at vdd/3 leaves the least swing, as the design review found. The
comparator's decision time and threshold linearity are judged on its
schematic by its block benches. A run on the drawn comparator's
extraction outside CI gave 5.76 ns at 1 mV and +26.4 mV of offset at
ss_cold, so its decision time stands as an open item. The open rows and
every part not built yet are listed with their reasons in
`signoff/pending`, which `.ci/run` prints.

The drawn core measures 753.5 um by 328.8 um (247,751 um2) and has zero
DRC errors in both the KLayout and the Magic decks and an LVS match. Its
extraction holds 227 MOS devices and 9.15 pF of wiring capacitance. The
plot below was made by `layout/plot.py` from the layout that
`make layout` draws from the scripts of the same commit.

![Core layout](doc/core_layout.png)

The twotone bench runs its four circuits as separate single-threaded
ngspice processes. In the same CI run the circuit with the extracted core
took 929 s at tt, which misses the target of 12 min while every core is
busy, and the pair built from the block schematics took 603 s and 133 s.
A run of the bench at tt with few other processes, on an earlier drawing
of the comparator, took 574 s for the extracted circuit. The whole
`.ci/run` took 29 min on 8 cores.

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
| signoff | runs every bench at the corners, checks the drawn core's DRC and LVS, and holds each figure to the specification |
| ngspice 45 with XSPICE | simulation of every bench; `ngspice vlnggen` builds the controller for d_cosim |
| Verilator | compiles the SystemVerilog controller for d_cosim |
| Magic 8.3 | draws the core from the layout scripts; signoff extracts it |
| Netgen, KLayout | LVS and DRC, run by signoff |
| tclsh 8.6 | command benches, measurement code and its tests |
| Python 3 with klayout and matplotlib | the layout plot and the datasheet plots, outside CI |
| GNU make | the top-level commands |

The SKY130 kit is read from `$PDK_ROOT/sky130A`.

## 4 Use

The commands below run on a fresh machine from the project's root.

| command | what it does |
|---|---|
| `make` | builds the controller, draws the core and runs the whole circuit at typical, printing its figures |
| `make test` | runs the tests of the measurement and netlist code, builds the controller, draws the core, then runs `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the quad, the TIA, the comparator and the core into `build/layout` |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI |
| `make corners` | runs the whole circuit at all three corners, outside CI |

`.ci/run` installs the packages it uses, calls `make test` and prints the
pending list. The layout plot is made with
`$PYTHON_EXE layout/plot.py build/layout/core.gds doc/core_layout.png`, and
the two-tone plots with
`python3 doc/plots.py RUN_FOLDER 'extracted core'`.

## 5 Files

The files are laid out as below.

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `bhavi.spice` |
| `layout/` | Magic Tcl scripts that draw the quad, the TIA, the comparator and the core, and the layout plot |
| `rtl/` | SystemVerilog controller (`selftest`, `dither_lfsr`) and the d_cosim wrapper |
| `benches/` | ngspice decks and Tcl command benches |
| `lib/` | measurement code (`measure.tcl`), netlist splicing (`netlist.tcl`), shared bench steps (`bench.tcl`) and whole-circuit deck pieces (`circuit.tcl`) |
| `tests/` | tests of the measurement and netlist code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the two configurations, the crossings configuration and the pending list |
| `doc/` | datasheet, design review table, design notes and plot scripts |
