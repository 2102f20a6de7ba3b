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

CHARACTERISTICS

5 Blocks
========

BLOCKS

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

LIMITATIONS
