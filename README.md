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
products from it. The self-test controller opens a record of 34,000,000
decisions on a start pulse, reloading the LFSR's seed so that the host can
subtract the known dither, and streams the record off the chip. A
real-number SystemVerilog model of the channel, run by Verilator with the
controller's RTL and parameters from block runs at the same corner, shows
that the host reads the full record's IM3 within 2 dB of the model's
analog IF.

## 1 Block diagram

The core is the quad, the TIA and the comparator, drawn as one cell. Every
block shares one supply (vdd, 1.62 V to 1.98 V) and ground (vss).

```
 434.0 MHz clock --> [lo_buffer] --lop/lon--+
                                            v
 RF, 50 ohm ------------------------> [quad] --bb--> [tia] --ifp/ifn--> [comparator] --bit--> [selftest]
 differential, DC-blocked               \_____________ core ______________/     ^                  |
                                                                                +-- [dither_dac] <--+ dither[7:0]
 17 MHz sample clock --> comparator and selftest           host: start, rst_n --> [selftest] --> stream_data, stream_valid, done
```

## 2 Results

The figures of the tables below come from one run of `.ci/run` on a clean
clone of commit 9408aa4, in which `signoff run` simulated the three corners tt,
ss_cold and ff_hot. The core is drawn, and every bench that holds it
simulates its extraction (capacitance only). The comparator's benches and
the model's comparator simulate the comparator's devices cut from the
core's extraction by net name. The LO buffer and the DAC are not drawn
and stay schematic, which is why signoff labels the whole-circuit rows
"on the schematic". The IIP3 loss from the sampler compares the clocked
circuit with the same LO buffer and extracted core with the comparator's
devices taken out, so that no sampler is connected at all. The
whole-circuit benches write each device's parallel fingers of the
extraction as one device (design note 9.3). The model's gain is composed
from block runs of the port, the quad's current into the TIA and the
TIA's transimpedance, and compared with a clocked run of the whole chain
as IF tone over the source EMF. A later run of `.ci/run` on a clean clone
of commit 7a968fc, whose circuits, layout, benches, logic and limits are
those of 9408aa4, matched the table below, to its rounding, in the worst
figure and the range of each row of its specification checks. In that run
`signoff/bhavi.toml` ended `SIGNOFF OPEN`, with lo_skew the one failing
row, which is on the pending list, and `signoff/core.toml` ended
`SIGNOFF PASS`. All five planted faults were caught, as listed below.

| fault | slip | caught by |
|---|---|---|
| `small_miller.patch` | TIA Miller capacitors at a tenth of their area, schematic and layout | tia_pm_differential |
| `narrow_leg_driver.patch` | DAC leg driver NMOS at the width of one finger, which moves the static levels the model reads | dither_major_carry_dnl |
| `port_without_source.patch` | the model's port divider without the source resistance | model_gain_agreement |
| `dropped_plate_via.patch` | the via4 to the quad's baseband capacitor top plates left out of the layout | LVS of the core (core.toml) |
| `short_record.patch` | record counter that ends one bit early | logic_bench |

The following table lists the rows of the specification and the project's
own rows, each with its figure at every corner. Rows measured with
mismatch give the worst of their five samples.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| conversion gain (dB) | 14 to 20 | 19.025 | 18.846 | 18.714 | extracted core | met |
| IIP3 at -25 dBm per tone (dBm) | at least 2 | 13.94 | 10.42 | 15.42 | extracted core | met |
| IIP3 loss from connecting the clocked sampler (dB) | at most 0.5 | 0.154 | 0.234 | -0.041 | extracted core | met |
| supply power (mW) | at most 15 at tt | 10.89 |  |  | extracted core | met |
| sampler errors, 49 streamed decisions | 0 | 0 | 0 | 0 | extracted core | met |
| TIA differential phase margin (deg) | at least 55 | 79.5 | 79.8 | 76.5 | extracted core | met |
| TIA common-mode phase margin (deg) | at least 50 | 70.5 | 74.2 | 65.5 | extracted core | met |
| TIA start-up after a 1 us ramp (us) | at most 5 | 1.75 | 1.99 | 1.73 | extracted core | met |
| DSB noise figure, stretch (dB) | at most 12 | 11.68 | 11.52 | 11.83 | extracted core | met, stretch |
| input P1dB, stretch (dBm) | at least -8 | -7.69 | -8.75 | -6.72 | extracted core | missed, stretch |
| TIA start-up after a 1 ms ramp from vdd (us) | at most 5 | 0.00 | 0.00 | 0.00 | extracted core | met |
| TIA recovery from outputs at vdd (us) | at most 5 | 1.79 | 2.43 | 1.72 | extracted core | met |
| IIP3 from -20 dBm less IIP3 from -25 dBm (dB) | -1 to 1 | -0.59 | 0.04 | -0.94 | extracted core | met |
| dither headroom, five mismatch samples at ss_cold (mV) | at least 0 |  | 164.9 |  | extracted core, block runs | met |
| comparator threshold INL, five mismatch samples (LSB) | at most 0.25 | 0.203 | 0.224 |  | extracted comparator | met |
| comparator offset without mismatch (mV) | at most 5 | 1.01 | 2.10 | 1.81 | extracted comparator | met |
| 870.0 MHz product at the stopped taps (dBc) | at most -80 | -124.1 | -136.6 | -112.3 | extracted core | met |
| 865.5 MHz product at the stopped taps (dBc) | at most -80 | -132.8 | -144.5 | -121.3 | extracted core | met |
| sampled against continuous IM3, worst of 16 phases (dB) | -0.5 to 0.5 | 0.10 | -0.05 | 0.30 | extracted core | met |
| dither full scale, differential (V) | at least 0.90 | 1.050 | 0.944 | 1.156 | schematic | met |
| dither major-carry DNL (LSB) | -0.1 to 0.1 | 0.000 | -0.005 | -0.007 | schematic | met |
| dither settling to 1/4 LSB (ns) | at most 45 | 30.5 | 38.7 | 23.2 | schematic | met |
| comparator decision at 1 mV (ns) | at most 5 | 2.47 | 4.63 | 1.84 | extracted comparator | met |
| comparator wrong decisions at 1 mV | 0 | 0 | 0 | 0 | extracted comparator | met |
| LO duty cycle (%) | 48 to 52 | 49.5 | 50.9 | 49.1 | buffer schematic, core extracted | met |
| LO rise, 10 to 90% (ps) | at most 120 | 40.3 | 46.9 | 38.1 | buffer schematic, core extracted | met |
| LO fall, 90 to 10% (ps) | at most 120 | 32.7 | 37.9 | 33.5 | buffer schematic, core extracted | met |
| LO skew between phases (ps) | at most 10 | 4.4 | 10.5 | 8.6 | buffer schematic, core extracted | open |
| model's gain less the transistor chain's, from the source EMF (dB) | within 0.5 | 0.004 | 0.016 | 0.012 | model, extracted core | met |
| host's IM3 reading less the model's analog IF, five samples (dB) | within 2 | 0.57 |  |  | model | met |
| the same at the extreme corners, five samples (dB) | within 2 |  | 0.86 | 0.44 | model | met |
| the same over four tone phase sets, five samples (dB) | within 2 |  | 1.51 |  | model | met |
| the same at comparator noise 0 and 0.3 LSB (dB) | within 2 |  | 0.88 |  | model | met |
| the same with the gain at 20 dB (dB) | within 2 |  | 0.60 |  | model | met |
| model's tone over full scale less the transistors' (%) | within 5 | 0.56 | -0.63 | 0.81 | model, extracted core | met |
| controller bench failures, full record twice | 0 | 0 |  |  | RTL around the model | met |
| controller outputs at X or Z after reset (Icarus) | 0 | 0 |  |  | RTL | met |
| controller route violations | 0 | 0 |  |  | routed, sky130hd | met |
| controller setup and hold slack, slow corner (ns) | at least 0 | 1.146, 0.749 |  |  | routed, sky130hd | met |
| controller setup and hold slack, fast corner (ns) | at least 0 | 2.701, 0.200 |  |  | routed, sky130hd | met |
| TIA differential phase margin, core configuration alone (deg) | at least 55 | 79.5 | 79.8 | 76.5 | extracted core | met |

The noise figure is an estimate from .noise with the quad held in each LO
phase, because ngspice has no periodic noise analysis, and the bench maps
every fixed-width poly resistor to the generic model so that it makes
noise. The P1dB stretch row is missed at ss_cold, where the output common
mode at vdd/3 leaves the least swing, as the design review found. The
clocked two-tone figures (IIP3, the sampler's IIP3 loss and the self-test
delta) carry about 0.2 dB of numerical error in IIP3 at the simulator's
default tolerance; runs at reltol 1e-4 and the two forms of the netlist
are compared in design note 9.2. lo_skew (10.54 ps at ss_cold against
10 ps) is open after three recorded attempts and waits for the LO
buffer's redesign. The comparator's noise in the model is an estimate
from .noise, and model_im3 bounds the error at 0 and 0.3 LSB as well.
`make crossings` (datasheet section 7) found three rows that miss at a
crossing: the gain at ff_cold, selftest_iip3 where the fast process meets
the low supply, and lo_skew. The open items are listed with their reasons
in `signoff/pending`, which `.ci/run` prints.

The drawn core measures 753.5 um by 328.8 um (247,751 um2) and has zero DRC errors in both the KLayout
and the Magic decks and an LVS match. Its extraction holds 227 MOS
devices and 9.30 pF of wiring capacitance. The plot below was made by
`layout/plot.py` from the layout that `make layout` draws from the scripts
of the same commit.

![Core layout](doc/core_layout.png)

The whole `.ci/run` on the clean clone of 7a968fc took 26 min 3 s on
8 cores and 172 CPU-minutes (user plus system time of every process it
waited for, which `.ci/run` prints at its end), inside the aims of
30 minutes and 200 CPU-minutes. At that CPU time a 2-core machine would
need about 86 minutes, inside the 120 minutes of a CI run. signoff's
specification checks of `signoff/bhavi.toml` took 1250 s of the wall
time and its planted faults 220 s. The table below gives each bench's
share of the simulated time in the run of 9408aa4, from the wall times
that the benches print for their ngspice runs (or, for a plain deck, its
run folder's time), summed over every corner and sample of the run; the
planted faults' reruns are not in it.

| bench | runs | simulated s | share |
|---|---|---|---|
| twotone | 3 | 5420 | 33.8% |
| model_im3 | 15 | 4052 | 25.3% |
| comparator_threshold | 13 | 2165 | 13.5% |
| compression | 3 | 1523 | 9.5% |
| model_gain | 3 | 912 | 5.7% |
| folding | 3 | 883 | 5.5% |
| startup | 3 | 613 | 3.8% |
| logic_flow | 1 | 177 | 1.1% |
| lo_buffer | 3 | 128 | 0.8% |
| comparator_speed | 3 | 47 | 0.3% |
| dac_settling | 3 | 44 | 0.3% |
| logic_bench | 1 | 38 | 0.2% |
| noise | 3 | 19 | 0.1% |
| tia_loop | 3 | 17 | 0.1% |
| dac_static | 3 | 3 | 0.0% |
| logic_reset | 1 | 0 | 0.0% |

The whole-circuit transients use KLU, the extraction's parallel fingers
are merged, the model's block runs settle for 0.15 us, the compression
run steps through five levels, the threshold searches take a 1 ns longest
step and the dither headroom comes from model_im3's own block runs
(design notes 9.3 and 9.4). These took the first clean-clone run of this
work from 340 to 207 CPU-minutes; the redrawn comparator and the TIA's
stronger output stage then added about 10. What remains is mostly the
clocked two-tone runs at a 20 ps step, the 28 threshold searches of the
comparator benches and model_im3, and the DAC's 84 schematic devices,
which every whole-circuit run evaluates at every step.

The host estimate was timed with `/usr/bin/time -v` on the full records
of a `make model` run at tt outside CI (commit 66e67da), as a benchmark and
not as a test. Reading the 34,000,000 bits took 0.93 s with a peak of
136 MB, and the analog record of the same length 0.57 s with 99 MB.

The plots below were made by `doc/plots.py` from the bench folders of the
same CI run. The first shows the model's record at tt with the dither
subtracted and the host's reading of each line; the others come from the
extracted core. The datasheet holds the rest.

![Model record and the host's reading](doc/record_spectrum.png)

![Gain and IM3 against input power](doc/gain_im3.png)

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
| Verilator 5, g++ | also builds the channel model with the controller's RTL, and the controller's self-checking bench |
| Icarus Verilog 13 | the controller's reset test |
| Yosys with read_slang | lint synthesis of the controller (no latch), and synthesis in the stock flow |
| OpenROAD and OpenROAD-flow-scripts | the controller through the stock sky130hd flow, from `$FLOW_HOME` |
| tclsh 8.6 | command benches, measurement code and its tests |
| Python 3 with numpy | the host estimate and its tests |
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
| `make model` | runs the block runs at `CORNER` (tt by default), one full record of the channel model and the host's reading of it, outside CI |
| `make flow` | runs the controller through the stock OpenROAD flow on its own |
| `make crossings` | runs each block's shortest bench, the two-tone run and the headroom margin at the crossings of the specification's ranges, outside CI |
| `make corners` | runs the whole circuit at all three corners, outside CI |

`.ci/run` installs the packages it uses, calls `make test` and prints the
pending list. The layout plot is made with
`$PYTHON_EXE layout/plot.py build/layout/core.gds doc/core_layout.png`, and
the other plots with `python3 doc/plots.py build/signoff/bhavi/spec` after
`make test`.

`make model` takes the model's run parameters as plusargs in
`MODEL_ARGUMENTS` and the record length in `MODEL_RECORD_LENGTH`; the block
runs take their tone level from `+power_dbm`. For example,

```
make model CORNER=ss_cold MODEL_ARGUMENTS="+power_dbm=-20 +iip3_dbm=2 +clock_hz=16999954.1 +phase_seed=3"
```

prints the host's reading of the record (`host_im3_dbc`, the tones and the
products), the analog reading of the model's IF (`analog_im3_dbc`) and the
model's own figures. With the defaults at tt (commit 66e67da, outside CI)
the host read -44.76 dBc against -44.02 dBc from the model's IF, with the
tones at 0.316 and 0.313 of the dither's full scale. The plusargs and
their defaults are listed in the datasheet, section 8. The host estimate
reads a record file on its own as `python3 host/estimate.py FILE`.

## 5 Files

The files are laid out as below.

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `bhavi.spice` |
| `layout/` | Magic Tcl scripts that draw the quad, the TIA, the comparator and the core, and the layout plot |
| `rtl/` | SystemVerilog controller (`selftest`, `dither_lfsr`) and the d_cosim wrapper |
| `model/` | real-number SystemVerilog channel model, one module a step, its analog front (`channel_front.sv`) and the Verilator harnesses of the record (`record.cpp`) and of the front's gain (`gain.cpp`) |
| `host/` | the host estimate (`estimate.py`) and the dither codes it regenerates (`lfsr.py`) |
| `flow/` | the controller's configuration and constraints for the stock OpenROAD flow |
| `benches/` | ngspice decks, Tcl command benches, and the controller's bench (`logic_bench.cpp`) and reset test (`logic_reset.sv`) |
| `lib/` | measurement code (`measure.tcl`), netlist splicing and finger merging (`netlist.tcl`), shared bench steps (`bench.tcl`), whole-circuit deck pieces (`circuit.tcl`), the comparator cut from the core (`comparator.tcl`) and the model's block runs (`model.tcl`) |
| `tests/` | tests of the measurement, netlist, comparator-cut, model and host code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the two configurations, the crossings and model-record configurations and the pending list |
| `doc/` | datasheet, design review table, design notes and plot scripts |
