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
into a fully differential two-stage Miller TIA. A PMOS-input StrongARM
comparator with a second, identical input pair compares the IF with a
pseudo-random dither from an 8-bit differential R-2R DAC once per 17 MHz
clock, so the threshold of each decision is minus the dither. A 31-bit
LFSR (x^31 + x^28 + 1), advanced eight steps per sample on the falling
edge of the sample clock, sets the dither code. The host estimates the
power spectrum of the bit record and reads the tones and their third-order
products from it.

Every figure in this datasheet comes from a schematic simulation. No part
of the design is drawn yet, and the channel model does not exist yet.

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

The design is simulated at the three corners below. The resistor and
capacitor corners follow the transistor corner.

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

The figures below come from the CI run of ``.ci/run`` on commit cc2bfb7,
in which ``signoff run`` simulated the schematic at the three corners. The
two tones are at 436.0 MHz and 436.5 MHz, -25 dBm each, from a 50 ohm
differential source through 1 nF DC blocks, with the LO at 434.0 MHz and
the sample clock at 17 MHz, both from 50 ohm with 100 ps edges. Gain and
IIP3 come from a coherent DFT over 2 us after 1 us of settling.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Unit
   * - Conversion gain, RF port to differential IF
     - 18.77
     - 18.40
     - 18.50
     - 14 to 20
     - dB
   * - IIP3, worse IM3 product, sampler clocked
     - 7.50
     - 3.35
     - 7.16
     - at least 2
     - dBm
   * - IIP3 loss from the clocked sampler
     - 0.00
     - 0.00
     - 0.00
     - at most 0.5
     - dB
   * - Supply power, all analog blocks
     - 7.50
     -
     -
     - at most 15
     - mW
   * - Port voltage per tone
     - 21.3
     -
     -
     -
     - mV
   * - IF amplitude per tone
     - 185
     -
     -
     -
     - mV
   * - 870 MHz product at the comparator
     - -93.9
     - -101.8
     - -86.7
     - at most -80
     - dBc
   * - DSB noise figure, estimate from .noise
     - 11.8
     - 12.3
     - 11.4
     - stretch, at most 12
     - dB
   * - Input P1dB, one tone
     - -10.2
     - -13.6
     - -8.5
     - stretch, at least -8
     - dBm

The port is not matched. The port voltage of 21.3 mV per tone against
35.6 mV open-circuit gives a port impedance of about 74 ohm differential,
against about 225 ohm in a simple estimate, because the baseband
capacitor loads the quad at the sum frequency. The gain referred to the
port voltage is therefore 18.8 dB against the 16.5 dB of
G = (2/pi) Rf / (Rin + Ron).

5 Blocks
========

The blocks and their main figures at tt are listed below. Power is from
each block's own bench, except the total, which is the whole-circuit run.

.. list-table::
   :header-rows: 1

   * - Block
     - Main devices
     - Figures at tt
   * - lo_buffer
     - inverter chain, pass gate in the negative phase, cross-coupled
       pair, final inverters 40 um NMOS and 112.5 um PMOS
     - 1.84 mW, duty 49.4%, skew 3.7 ps, rise 37 ps
   * - quad
     - four nfet_01v8_lvt, 80 um by 0.15 um, 10 pF differential MIM at the
       baseband side
     - no bench of its own; it is loaded in the lo_buffer, tia_loop and
       twotone benches
   * - tia
     - Rin 100 ohm, Rf 1.2 kohm, Cf 8 pF, pfet_01v8_lvt pair 3000 um by
       1 um, NMOS second stage, Miller 1.94 pF with 990 ohm, CMFB to vdd/3,
       start-up pull-down
     - 4.24 mW, phase margins 77.5 deg and 61.4 deg, IF bandwidth
       16.6 MHz
   * - dither_dac
     - two R-2R ladders of 5.12 kohm res_high_po units, 2R legs less the
       driver's 11.9 ohm, output network to vdd/3
     - 1.12 mW, full scale 1.05 V, output resistance 3.0 kohm per side
   * - comparator
     - 4:1 input networks with poles near 33 MHz and 200 MHz,
       pfet_01v8_lvt pairs 2 um by 0.5 um with separate tails, NOR latch
     - decision 0.91 ns at 1 mV, 5 uW from vdd

6 Timing
========

The sample clock runs at 17 MHz (58.8 ns) and is high for 10 ns. The
comparator evaluates while the clock is high and its SR latch holds the
bit while it is low. The controller takes the bit and advances the LFSR on
the falling edge, so the DAC settles during the 48.8 ns low phase while
the comparator is in reset. The first decision after reset follows a whole
low phase, so that the code loaded by the reset has settled like every
later one.

The dither code is the low byte of the LFSR state. The reset state is
``31'h2A5AC3E1``, and an all-zero state reloads it.

7 Known limitations
===================

The design is a first cut on the schematic, and the following items are
open. Each stands in the pending list with its reason.

* The comparator's untrimmed offset with mismatch reaches 415 mV at the IF
  in one of five samples, and its threshold INL with mismatch is 0.40 and
  0.80 LSB in the two samples that could be searched, against 0.25 LSB.
* The LO phases are 10.6 ps apart at ss_cold, against 10 ps.
* The noise figure is 12.3 dB at ss_cold against the 12 dB stretch row,
  and P1dB is -13.6 dBm to -8.5 dBm against the -8 dBm stretch row.
* The channel model, the self-test controller's record and stream, its
  bench, reset test and flow, and the core layout are not built yet.
