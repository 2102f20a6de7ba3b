.. ---------------------------------------------------------------------------
.. datasheet.rst    BHAVI receive channel datasheet
.. ---------------------------------------------------------------------------

========================================
BHAVI 434 MHz mixer with one-bit sampler
========================================

1 Description
=============

BHAVI is a 434 MHz downconversion mixer for a sub-GHz receive path on
SKY130 with a one-bit statistical sampler on its IF. A passive
double-balanced quad of nfet_01v8_lvt switches commutates the RF current
into a fully differential two-stage Miller TIA. A StrongARM comparator
with two identical plain-PMOS input pairs compares the IF with a
pseudo-random dither from an 8-bit differential R-2R DAC once per 17 MHz
clock, so the threshold of each decision is minus the dither. A 31-bit
LFSR (x^31 + x^28 + 1), advanced eight steps per sample on the falling
edge of the sample clock, sets the dither code. The host estimates the
power spectrum of the bit record and reads the tones and their
third-order products from it.

The quad, the TIA and the comparator are drawn as one cell, the core, by
Magic scripts from the kit's device generators. Figures of benches that
hold the core come from its extraction (capacitance only). The LO buffer
and the DAC are not drawn, and their figures come from the schematic. The
channel model does not exist yet.

2 Pins
======

The top level ``bhavi`` has the pins listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfp, rfn
     - input
     - differential RF port, DC-blocked outside the chip
   * - lo
     - input
     - 434.0 MHz LO clock, rail to rail
   * - clk
     - input
     - 17 MHz sample clock, high for 10 ns
   * - dither7 to dither0
     - input
     - dither code from the self-test controller, dither7 the MSB
   * - ifp, ifn
     - output
     - differential IF at the TIA output, common mode vdd/3
   * - bit
     - output
     - comparator decision, held by an SR latch through reset
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, and ground

3 Operating conditions
======================

The design is signed off at the three corners below. The resistor and
capacitor corners follow the transistor corner. Section 7 gives the
crossings of these ranges, which are run outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.62
     - -40
     - high
   * - ff_hot
     - fast
     - 1.98
     - 85
     - low

4 Electrical characteristics
============================

The figures below come from the CI run of ``.ci/run`` on commit b6a94a3.
The two tones are at 436.0 MHz and 436.5 MHz, -25 dBm each unless stated,
from a 50 ohm differential source through 1 nF DC blocks, with the LO at
434.0 MHz and the sample clock at 17 MHz, both from 50 ohm with 100 ps
edges. Gain and IIP3 come from a coherent DFT over 2 us after 1 us of
settling. The netlist column says whether the core was extracted; the LO
buffer and the DAC are schematic throughout, and the sampler's IIP3 loss
compares two circuits built from the block schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Unit
     - Netlist
   * - Conversion gain, RF port to differential IF
     - 18.89
     - 18.69
     - 18.57
     - 14 to 20
     - dB
     - extracted core
   * - IIP3, worse IM3 product, sampler clocked
     - 11.99
     - 9.67
     - 12.15
     - at least 2
     - dBm
     - extracted core
   * - IIP3 from two tones at -20 dBm
     - 11.54
     - 9.68
     - 11.51
     - 
     - dBm
     - extracted core
   * - IIP3 at -20 dBm less IIP3 at -25 dBm
     - -0.45
     - 0.01
     - -0.64
     - -1 to 1
     - dB
     - extracted core
   * - IIP3 loss from connecting the clocked sampler
     - 0.16
     - 0.19
     - 0.40
     - at most 0.5
     - dB
     - block schematics
   * - Supply power, all analog blocks
     - 8.39
     - 6.92
     - 10.76
     - at most 15 at tt
     - mW
     - extracted core
   * - Port voltage per tone
     - 21.3
     - 22.5
     - 20.8
     - 
     - mV
     - extracted core
   * - IF amplitude per tone
     - 188
     - 194
     - 176
     - 
     - mV
     - extracted core
   * - 870.0 MHz product at the stopped taps
     - -124.5
     - -137.4
     - -112.5
     - at most -80
     - dBc
     - extracted core
   * - 865.5 MHz product at the stopped taps
     - -133.2
     - -145.2
     - -121.4
     - at most -80
     - dBc
     - extracted core
   * - Sampled against continuous IM3, worst of 16 phases
     - 0.08
     - -0.03
     - -0.18
     - -0.5 to 0.5
     - dB
     - extracted core
   * - DSB noise figure, estimate from .noise
     - 11.68
     - 11.48
     - 11.87
     - stretch, at most 12
     - dB
     - extracted core
   * - Input P1dB, one tone
     - -7.73
     - -8.66
     - -7.11
     - stretch, at least -8
     - dBm
     - extracted core
   * - TIA differential phase margin
     - 70.6
     - 60.4
     - 73.6
     - at least 55
     - deg
     - extracted core
   * - TIA common-mode phase margin
     - 76.5
     - 83.0
     - 71.3
     - at least 50
     - deg
     - extracted core
   * - TIA start-up after a 1 us supply ramp
     - 1.77
     - 1.90
     - 1.75
     - at most 5
     - us
     - extracted core

The port is not matched. The port voltage of 21.3 mV per tone against
35.6 mV open-circuit at tt gives a port impedance of about 74 ohm
differential, because the baseband capacitor loads the quad at the sum
frequency. The gain referred to the port voltage is therefore about 2 dB
above G = (2/pi) Rf / (Rin + Ron).

5 Blocks
========

The blocks and their main figures at tt are listed below, from the same
CI run. Power is from each block's own bench; the whole circuit's is in
section 4.

.. list-table::
   :header-rows: 1

   * - Block
     - Main devices
     - Figures at tt
   * - lo_buffer
     - inverter chain, pass gate in the negative phase, cross-coupled
       pair, final inverters 40 um NMOS and 112.5 um PMOS
     - 1.91 mW, duty 49.5%, skew 4.4 ps, rise 40.3 ps,
       into the extracted core
   * - quad
     - four nfet_01v8_lvt of 80 um by 0.15 um in eight fingers, 10.15 pF
       differential in eight 25 um MIM units at the baseband side
     - no bench of its own; it is loaded in the lo_buffer, tia_loop and
       twotone benches
   * - tia
     - Rin 100 ohm, Rf 1.2 kohm, Cf 8 pF, pfet_01v8_lvt pair of 3000 um by
       1 um per side in 32 fingers, NMOS second stage with 27-unit PMOS
       sources, Miller 1.97 pF with 990 ohm, CMFB to vdd/3, bias from an
       NMOS gate-source voltage across 22.5 kohm, start-up pull-down
     - 5.11 mW, phase margins 70.6 deg and 76.5 deg on the
       extraction, IF bandwidth 16.0 MHz
   * - dither_dac
     - two R-2R ladders of 5.12 kohm res_high_po units, 2R legs less the
       driver's 11.9 ohm, output network to vdd/3
     - 1.12 mW, full scale 1.050 V, output resistance 3.0 kohm
       per side
   * - comparator
     - three-section 4:1 input networks of 48 kohm and 16.2 kohm, equal on
       all four inputs, plain pfet_01v8 pairs of 8 um by 1 um with a tail
       each, 24 fF integrating capacitors on the shared drains, NOR latch
     - decision 1.63 ns at 1 mV on the schematic, network draw about
       9 uA per side

6 Mismatch
==========

Two rows run five fixed-seed mismatch samples. The comparator's clocked
threshold is searched at 16 codes with the TIA's common mode 5 mV either
side of the DAC's, at tt and at ss_cold, on the comparator's schematic.
The headroom row runs at ss_cold, where the dither range is smallest, on
the circuit with the extracted core, and in each sample adds the IF
two-tone peak at -20 dBm per tone, the comparator's IF-referred offset at
mid-scale dither and the TIA's output offset, against 0.95 of the dither
amplitude A. The table below gives the worst sample of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst of five samples
     - Limit
     - Unit
   * - Dither headroom margin at ss_cold (IF peak 681 to 686 mV, comparator offset 6.3 to 9.4 mV, TIA offset -2.4 to 8.9 mV, A 0.944 V)
     - 199.3
     - at least 0
     - mV
   * - Comparator threshold INL at tt (offsets 1.9 to 36.0 mV)
     - 0.093
     - at most 0.25
     - LSB
   * - Comparator threshold INL at ss_cold (offsets -2.1 to 29.5 mV)
     - 0.160
     - at most 0.25
     - LSB

7 Crossings
===========

``make crossings`` ran each block's shortest bench once at the crossings
below, on the extracted core, from commit b6a94a3. The run took
2 min 39 s on 8 cores. Every block works at every crossing, and every
block row is met but lo_skew, which is open at the signed-off corners too.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_rc_low
     - slow
     - 1.62
     - -40
     - low
   * - ss_hot
     - slow
     - 1.62
     - 85
     - high
   * - ff_cold
     - fast
     - 1.98
     - -40
     - low
   * - ff_hot_low_supply
     - fast
     - 1.62
     - 85
     - low
   * - ff_hot_rc_high
     - fast
     - 1.62
     - 85
     - high

The worst figure of each row over the crossings and the tt reference is
listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
     - Unit
   * - tia_pm_differential
     - 60.64
     - ss_cold_rc_low
     - at least 55
     - deg
   * - tia_pm_common_mode
     - 62.432
     - ss_cold_rc_low
     - at least 50
     - deg
   * - tia_startup
     - 2.1791
     - ss_hot
     - at most 5
     - us
   * - tia_startup_slow_ramp
     - 0
     - tt
     - at most 5
     - us
   * - tia_latch_recovery
     - 2.248
     - ff_hot_rc_high
     - at most 5
     - us
   * - dither_full_scale
     - 0.94398
     - ss_cold_rc_low
     - at least 0.9
     - V
   * - dither_major_carry_dnl
     - -0.03914
     - ss_cold_rc_low
     - at least -0.1, at most 0.1
     - LSB
   * - dither_settling
     - 41.511
     - ff_hot_rc_high
     - at most 45
     - ns
   * - comparator_decision_time
     - 3.8373
     - ss_cold_rc_low
     - at most 5
     - ns
   * - comparator_wrong_decisions
     - 0
     - tt
     - at most 0
     - -
   * - lo_skew
     - 10.52
     - ss_cold_rc_low
     - at most 10
     - ps
   * - lo_duty
     - 48.936
     - ss_hot
     - at least 48, at most 52
     - %
   * - lo_rise
     - 53
     - ss_hot
     - at most 120
     - ps
   * - lo_fall
     - 42.69
     - ss_hot
     - at most 120
     - ps

8 Layout
========

The core is 753.5 um by 328.8 um (247,751 um2), with
the quad on the left, the TIA in the middle and the comparator on the
right. It has zero DRC errors in the kit's KLayout deck and in Magic's full
rules, and an LVS match against ``cells/core.spice``, in the same CI run.
The extraction holds 227 MOS devices and 9,150 fF of wiring
capacitance.

The matching follows the plan. The quad's switches form a cross-quad with
equal LO routing. The TIA's input pair is a common-centroid array (ABBA
and BAAB rows, each split around an n-tap column, shorted dummies at
every end) inside one guard ring, its loads and second stage are mirrored
about the axis, Rin, Rf and Rz are side-by-side pairs, and the CMFB sense
resistors are interdigitated. The comparator's IF and dither pairs are one
row of fingers in the order A C D B B D C A inside a guard ring, its latch
is mirrored, and its four input networks are one array of equal stripes
and MIM units.

.. image:: core_layout.png

9 Timing
========

The sample clock runs at 17 MHz (58.8 ns) and is high for 10 ns. The
comparator evaluates while the clock is high and its SR latch holds the
bit while it is low. The controller takes the bit and advances the LFSR on
the falling edge, so the DAC settles during the 48.8 ns low phase while
the comparator is in reset. The first decision after reset follows a whole
low phase, so that the code loaded by the reset has settled like every
later one. The comparator's own clock edge follows the clock pin by
0.29 ns at tt on the extraction.

The dither code is the low byte of the LFSR state. The reset state is
``31'h2A5AC3E1``, and an all-zero state reloads it.

10 Known limitations
====================

The following items are open. Each stands in the pending list with its
reason.

* The LO phases are 10.6 ps apart at ss_cold with the extracted core as
  the buffer's load, against 10 ps.
* The drawn comparator decides at 1 mV in 5.76 ns at ss_cold and has
  +26.4 mV of systematic offset in a run on its extraction outside CI,
  against 3.99 ns and a symmetric threshold on its schematic, because its
  taps take unequal kickback and its drains carry wiring load. The
  comparator's own rows are judged on the schematic. The offset is inside
  the headroom row's budget.
* The TIA's input pair has about 12 ohm of gate resistance per device,
  which the capacitance-only extraction leaves out. A run with it lumped
  at the gates cost 3.8 deg of differential phase margin at ss_cold.
* P1dB is -8.66 dBm at ss_cold against the -8 dBm stretch row.
* The two-tone run on the extracted core took 929 s at tt in CI, against a
  target of 12 min.
* The channel model, the self-test controller's record and stream, its
  bench, reset test and flow, and the model's and the logic's planted
  faults are not built yet.
