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

The self-test controller ``selftest`` gates a record of 34,000,000
decisions after a start pulse and streams it off the chip one bit per
clock. Its start reloads the LFSR's seed, so the host regenerates every
dither code of the record, subtracts the known dither, and reads the
IM3-to-tone ratio as the power mean of the two products against the mean
tone. A real-number SystemVerilog model of the channel, run by Verilator
with the controller's own RTL and parameters from block runs at the same
corner and mismatch sample, shows that the host reads the full record
within 2 dB of the model's analog IF.

The quad, the TIA and the comparator are drawn as one cell, the core, by
Magic scripts from the kit's device generators. Figures of benches that
hold the core come from its extraction (capacitance only). The LO buffer
and the DAC are not drawn, and their figures come from the schematic.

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

The self-test controller's ports are listed in section 10.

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

The figures below come from the CI run of ``.ci/run`` on commit 9408aa4.
The two tones are at 436.0 MHz and 436.5 MHz, -25 dBm each unless stated,
from a 50 ohm differential source through 1 nF DC blocks, with the LO at
434.0 MHz and the sample clock at 17 MHz, both from 50 ohm with 100 ps
edges. Gain and IIP3 come from a coherent DFT over 2 us after 1 us of
settling. The netlist column says whether the core was extracted; the LO
buffer and the DAC are schematic throughout. The sampler's IIP3 loss
compares the clocked circuit with the same LO buffer and extracted core
with the comparator's devices taken out. The whole-circuit benches
simulate the extraction with each device's parallel fingers written as
one device (design note 9.3). The clocked two-tone figures carry about
0.2 dB of numerical error in IIP3 at the simulator's default tolerance
(design note 9.2). The common-mode phase margin is that of the CMFB loop,
broken at the gate of the sense pair. Broken at the TIA outputs, which
takes in the common-mode path through Rf and Cf as well, the margin reads
lower and falls under 50 deg with slow transistors and low resistors and
capacitors at 1.62 V and -40 C (the crossing ss_cold_rc_low of section 7).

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
     - 19.02
     - 18.85
     - 18.71
     - 14 to 20
     - dB
     - extracted core
   * - IIP3, worse IM3 product, sampler clocked
     - 13.94
     - 10.42
     - 15.42
     - at least 2
     - dBm
     - extracted core
   * - IIP3 from two tones at -20 dBm
     - 13.35
     - 10.46
     - 14.48
     - 
     - dBm
     - extracted core
   * - IIP3 at -20 dBm less IIP3 at -25 dBm
     - -0.59
     - 0.04
     - -0.94
     - -1 to 1
     - dB
     - extracted core
   * - IIP3 with no sampler connected
     - 14.09
     - 10.65
     - 15.38
     - 
     - dBm
     - extracted core
   * - IIP3 loss from connecting the clocked sampler
     - 0.15
     - 0.23
     - -0.04
     - at most 0.5
     - dB
     - extracted core
   * - Supply power, all analog blocks
     - 10.89
     - 9.07
     - 13.69
     - at most 15 at tt
     - mW
     - extracted core
   * - Port voltage per tone
     - 21.3
     - 22.4
     - 20.8
     - 
     - mV
     - extracted core
   * - IF amplitude per tone
     - 190
     - 196
     - 179
     - 
     - mV
     - extracted core
   * - 870.0 MHz product at the stopped taps
     - -124.1
     - -136.6
     - -112.3
     - at most -80
     - dBc
     - extracted core
   * - 865.5 MHz product at the stopped taps
     - -132.8
     - -144.5
     - -121.3
     - at most -80
     - dBc
     - extracted core
   * - Sampled against continuous IM3, worst of 16 phases
     - 0.10
     - -0.05
     - 0.30
     - -0.5 to 0.5
     - dB
     - extracted core
   * - DSB noise figure, estimate from .noise
     - 11.68
     - 11.52
     - 11.83
     - stretch, at most 12
     - dB
     - extracted core
   * - Input P1dB, one tone
     - -7.69
     - -8.75
     - -6.72
     - stretch, at least -8
     - dBm
     - extracted core
   * - TIA differential phase margin
     - 79.5
     - 79.8
     - 76.5
     - at least 55
     - deg
     - extracted core
   * - TIA common-mode phase margin, CMFB loop
     - 70.5
     - 74.2
     - 65.5
     - at least 50
     - deg
     - extracted core
   * - TIA start-up after a 1 us supply ramp
     - 1.75
     - 1.99
     - 1.73
     - at most 5
     - us
     - extracted core
   * - Comparator decision at 1 mV about its threshold
     - 2.47
     - 4.63
     - 1.84
     - at most 5
     - ns
     - extracted comparator
   * - Comparator offset without mismatch
     - -1.01
     - -2.10
     - 1.81
     - within 5
     - mV
     - extracted comparator
   * - TIA output common mode less the DAC's
     - 2.42
     - 3.02
     - 0.35
     - 
     - mV
     - extracted core
   * - Conversion gain from the source EMF, model less transistor chain
     - -0.004
     - -0.016
     - 0.012
     - within 0.5
     - dB
     - model and extracted core
   * - Host's IM3 reading less the model's analog IF, worst of five samples
     - -0.57
     - -0.86
     - -0.44
     - within 2
     - dB
     - model
   * - Model's tone over full scale less the transistors', worst of five
     - 0.56
     - -0.63
     - 0.81
     - within 5
     - %
     - model and extracted core

The model rows come from the model_gain and model_im3 benches, which make
their own block runs at each corner and, for model_im3, in each of five
mismatch samples. model_gain builds the model's analog front from its
block figures and compares its IF tone over the source EMF with that of a
single-tone run of the whole transistor chain, clocked through the
controller, over 0.5 us after 0.15 us of settling. model_im3
runs the full record at -20 dBm per tone with the mixer set to +2 dBm
IIP3, the clock 2.7 ppm below 17 MHz and the RF tones 1.37 kHz above and
2.11 kHz below their nominal frequencies. The locked row holds the five
samples at tt, and the project's row model_im3_corners those at ss_cold
and ff_hot.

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
       1 um per side in 32 fingers, NMOS second stage of 90 um with
       54-unit PMOS sources (1.3 mA per side), Miller 1.97 pF with 495 ohm,
       CMFB to vdd/3, bias from an NMOS gate-source voltage across
       22.5 kohm, start-up pull-down, virtual-ground nets on 20 um metal 5
       spines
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
       each, drawn as two mirrored rows with dummies, 24 fF integrating
       capacitors on the shared drains, low-Vt latch PMOS of 32 um by
       0.35 um, NOR latch
     - decision 1.63 ns at 1 mV on the schematic, network draw about
       9 uA per side

6 Mismatch
==========

Two benches run five fixed-seed mismatch samples. The comparator's clocked
threshold is searched at 16 codes with the TIA's common mode 5 mV either
side of its difference from the DAC's, which the bench measures in the
same sample, at tt and at ss_cold, on the comparator cut from the core's
extraction. model_im3 runs five samples at every corner, and at ss_cold,
where the dither range is smallest, its block runs also give the headroom
row: 0.95 of the thresholds' half range less the IF's two-tone peak at
-20 dBm per tone, the thresholds' centre (the comparator's offset with the
DAC's) and the TIA's output offset. The table below gives the worst sample
of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst of five samples
     - Limit
     - Unit
   * - Dither headroom margin at ss_cold (IF peak 692 to 696 mV, thresholds' centre -30.2 to 28.0 mV, TIA offset -6.1 to 1.2 mV, thresholds' half range 940 to 955 mV)
     - 164.9
     - at least 0
     - mV
   * - Comparator threshold INL at tt (offsets -34.1 to 39.7 mV, common-mode differences 6.9 to 17.8 mV)
     - 0.203
     - at most 0.25
     - LSB
   * - Comparator threshold INL at ss_cold (offsets -30.1 to 27.2 mV, common-mode differences 6.8 to 18.4 mV)
     - 0.224
     - at most 0.25
     - LSB

model_im3 runs five fixed-seed mismatch samples at each corner, each with
its own block runs, so that the DAC's levels, the clocked threshold table
and the TIA's offset of the sample enter the model. The table below gives
the host's reading less the model's analog IF for every record, in dB.
The analog IF reads -44.02 dBc throughout, the -44 dBc that +2 dBm IIP3
gives at -20 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample 1
     - Sample 2
     - Sample 3
     - Sample 4
     - Sample 5
     - Limit
   * - tt
     - -0.41
     - -0.39
     - -0.57
     - -0.07
     - 0.02
     - within 2
   * - ss_cold
     - -0.84
     - -0.19
     - -0.86
     - -0.46
     - -0.25
     - within 2
   * - ff_hot
     - 0.02
     - 0.18
     - -0.44
     - 0.14
     - 0.07
     - within 2

At ss_cold, where the dither range is smallest, each sample also runs
records at three more tone phase sets, at comparator noise of 0 and
0.3 LSB in place of the estimate, and with the gain set to 20 dB, the top
of its range, at 1.62 V. The table below gives the worst error of each
over the five samples, in dB.

.. list-table::
   :header-rows: 1

   * - Records
     - Worst error
     - Sample
     - Limit
   * - Tone phase sets 1 to 4
     - -1.51
     - 3
     - within 2
   * - Comparator noise 0 and 0.3 LSB
     - -0.88
     - 3
     - within 2
   * - Gain at 20 dB
     - -0.60
     - 3
     - within 2

The errors at the three noise levels of one sample stay within 0.07 dB of
each other here, but the review expects them to drift apart with the
staircase term, so each is bounded by the budget rather than compared.

7 Crossings
===========

``make crossings`` ran each block's shortest bench, the two-tone run and
the dither headroom once at the crossings below, on the extracted core,
from commit 6ec9eec (the commits after it change documents, the benches'
figure report and the model's plusarg reader only). The run took
22 min 53 s on 8 cores with nothing else running, 1368 s of it in
signoff's specification checks. The LO buffer
and the DAC are schematic, which is why signoff prints "on the schematic"
for the rows that hold them. The headroom margin there comes from the
same block runs as model_im3's, without mismatch.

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
     - Status
   * - conversion_gain
     - 20.168
     - ff_cold
     - at least 14, at most 20
     - dB
     - missed
   * - iip3
     - 10.217
     - ss_cold_rc_low
     - at least 2
     - dBm
     - met
   * - sampler_iip3_loss
     - 0.194
     - ss_hot
     - at most 0.5
     - dB
     - met
   * - function_corners
     - 0
     - tt
     - at most 0
     - 
     - met
   * - selftest_iip3
     - -1.595
     - ff_hot_rc_high
     - at least -1, at most 1
     - dB
     - missed
   * - dither_headroom
     - 227.02
     - ff_hot_rc_high
     - at least 0
     - mV
     - met
   * - tia_pm_differential
     - 73.747
     - ss_cold_rc_low
     - at least 55
     - deg
     - met
   * - tia_pm_common_mode
     - 56.907
     - ss_cold_rc_low
     - at least 50
     - deg
     - met
   * - tia_startup
     - 2.753
     - ff_hot_rc_high
     - at most 5
     - us
     - met
   * - tia_startup_slow_ramp
     - 0
     - tt
     - at most 5
     - us
     - met
   * - tia_latch_recovery
     - 2.5434
     - ss_cold_rc_low
     - at most 5
     - us
     - met
   * - dither_full_scale
     - 0.94398
     - ss_cold_rc_low
     - at least 0.9
     - V
     - met
   * - dither_major_carry_dnl
     - -0.03914
     - ss_cold_rc_low
     - at least -0.1, at most 0.1
     - LSB
     - met
   * - dither_settling
     - 41.511
     - ff_hot_rc_high
     - at most 45
     - ns
     - met
   * - comparator_decision_time
     - 4.465
     - ss_cold_rc_low
     - at most 5
     - ns
     - met
   * - comparator_wrong_decisions
     - 0
     - tt
     - at most 0
     - 
     - met
   * - lo_skew
     - 10.45
     - ss_cold_rc_low
     - at most 10
     - ps
     - missed
   * - lo_duty
     - 48.939
     - ss_hot
     - at least 48, at most 52
     - %
     - met
   * - lo_rise
     - 53.13
     - ss_hot
     - at most 120
     - ps
     - met
   * - lo_fall
     - 42.79
     - ss_hot
     - at most 120
     - ps
     - met

Three rows miss at a crossing. The conversion gain exceeds 20 dB at 1.98 V
and -40 C, with fast transistors and low resistors (20.17 dB at ff_cold)
and with slow transistors and high resistors and capacitors, because the
high supply and the cold lower the switches' on-resistance. The crossings
above do not include the second case, so the table's gain row names
ff_cold alone. selftest_iip3 reads -1.60 dB at ff_hot_rc_high and -1.38 dB
at ff_hot_low_supply, so the IM3 products grow faster than 3:1 between -25
and -20 dBm where the fast process meets the low supply. lo_skew reads
10.45 ps at ss_cold_rc_low, for the reason it is open at ss_cold. The
three stand in ``signoff/pending`` with these figures and are not mended
yet.

8 Channel model
===============

The channel model is real-number SystemVerilog in ``model/``, one module a
step, run by Verilator together with the controller's RTL, so that the
dither codes are the LFSR's and the bits leave through the controller's
stream. At each sample instant t_k = k / fs it computes the IF in the
plane of the comparator's IF input and the decision. The equations are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Module
     - Equation
     - Parameters and their block run
   * - channel_port
     - Vp = E Zp / (Zp + Rs), E = sqrt(8 Rs P)
     - Zp at 436 MHz from the conversion run: the quad driven by the LO
       buffer and loaded by the TIA and the stopped comparator, one tone
       at the run's level
   * - channel_conversion
     - I = Gq Vp, a = Zt I
     - Gq, the quad's IF current at 2 MHz into the TIA's inputs over Vp,
       metered in each lead from the quad to the TIA's input resistor in
       the conversion run. Zt, the TIA's transimpedance on its plateau,
       the IF at 10 kHz over the current that the TIA itself takes in an
       AC run of the core with current driven into the TIA's inputs and
       the quad held in one LO phase
   * - channel_third_order
     - a3 = a P / P_IIP3, powers in mW, products in antiphase
     - P_IIP3 a parameter of the run
   * - channel_shaping
     - H(f) = 1 / ((1 + j f / f_tia) (1 + j f / f_net))
     - f_tia from the TIA's transimpedance and f_net from the comparator
       network's response, each the one-pole fit of its phase at 2 MHz
       against 10 kHz in the same AC run. The network enters normalised
       to its DC gain.
   * - channel_if
     - v(t_k) = Vos + sum of m_i cos(2 pi f_i t_k + phi_i) over the two
       tones and the products at 2 f1 - f2 and 2 f2 - f1
     - Vos, the TIA's output offset (mean IF of the conversion run);
       tone phases from a seeded draw
   * - dither_levels
     - d(c) = g L(c) + o + r(c)
     - L, the DAC's 256 static levels (dac_static deck); g and o a line
       fitted to the comparator's clocked threshold at 16 codes
       (comparator_threshold deck on the comparator cut from the core's
       extraction, at the TIA-to-DAC common-mode difference measured in
       the same sample); r the table's residual from that line,
       interpolated between its codes
   * - comparator_noise
     - n_k, seeded Gaussian of rms sigma_n
     - sigma_n, an estimate from .noise: the pair's output noise current
       with the drains held at 0.2 V, weighted by the sinc^2 of an
       integration window from 100 kHz to 100 GHz and referred to the IF
       through the transconductance at 1 MHz. The window is the time from
       the comparator's internal clock edge until its drains reach 0.4 V
       in a transient with balanced inputs. Both runs simulate the
       comparator cut from the core's extraction.
   * - comparator_decision
     - bit_k = [v(t_k) + n_k > d(code_k)]
     - none
   * - channel_front
     - the port, conversion, third order and shaping of the four lines
     - none; model_gain builds this module alone with model/gain.cpp
   * - channel
     - the front, the steps above and the controller, with the run's
       parameters
     - none

The run's parameters are given to the model as plusargs. Their defaults
are listed below.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - +power_dbm
     - -20
     - available power per tone (dBm)
   * - +iip3_dbm
     - 2
     - the mixer's IIP3 (dBm)
   * - +tone_low_hz, +tone_high_hz
     - 436.0e6, 436.5e6
     - RF tones
   * - +lo_hz
     - 434.0e6
     - LO
   * - +clock_hz
     - 16999983
     - sample clock, 17 MHz less 1 ppm
   * - +phase_seed
     - 1
     - seed of the two tone phases
   * - +noise_seed
     - 1
     - seed of the comparator noise
   * - +noise_lsb
     - the .noise estimate
     - comparator noise in LSB, which replaces the estimate
   * - +gain_db
     - the block figure
     - conversion gain from the port to the IF at the low tone, which
       replaces the TIA's block transimpedance

The record length is the controller's parameter RECORD_LENGTH, 34,000,000
unless the model is built with another.

The block figures below come from the CI run of commit 9408aa4. The port,
quad, TIA and shaping figures are those of model_gain (no mismatch, one
tone at -25 dBm). The dither, offset and noise figures are those of the
first mismatch sample of model_im3 (-20 dBm per tone), on the comparator
cut from the core's extraction.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Port impedance Zp, differential
     - 72.2 - j14.4
     - 83.1 - j13.5
     - 68.1 - j15.1
     - ohm
   * - Quad transconductance Gq, IF current into the TIA over Vp
     - 7.52
     - 6.70
     - 8.19
     - mS
   * - TIA transimpedance Zt on its plateau
     - 1197
     - 1321
     - 1057
     - ohm
   * - Model gain at 2 MHz, port to IF
     - 19.01
     - 18.83
     - 18.70
     - dB
   * - TIA pole f_tia
     - 15.4
     - 12.6
     - 19.4
     - MHz
   * - Comparator network pole f_net
     - 21.7
     - 17.5
     - 27.6
     - MHz
   * - Comparator network DC gain, not applied to the IF
     - 0.252
     - 0.252
     - 0.252
     - V/V
   * - Dither full scale A from the threshold table
     - 1.046
     - 0.944
     - 1.146
     - V
   * - TIA output offset Vos
     - -3.05
     - -2.89
     - -3.04
     - mV
   * - Integration time of the comparator
     - 0.45
     - 0.89
     - 0.30
     - ns
   * - Comparator noise sigma_n, estimate from .noise
     - 0.29
     - 0.23
     - 0.35
     - LSB

9 Host estimate and self-test procedure
=======================================

The host starts a record, collects the streamed bits and runs
``host/estimate.py`` (Python with numpy) on them. The procedure is the
following.

#. Hold rst_n high, run the sample clock, and pulse start across one
   falling edge of the clock.
#. Take stream_data at each falling edge while stream_valid is high,
   34,000,000 bits, and stop when done rises.
#. Write the bits as a record file and run ``python3 host/estimate.py
   FILE``.
#. Read im3_dbc, the IM3-to-tone ratio, and the two tone levels, which
   must stay below 0.95 of the dither's full scale together.

The estimate maps each bit b to s = 2 b - 1 and adds the threshold of its
code, u(c) = (255 - 2 c) / 256, regenerated from the seed in the record's
header, which subtracts the known dither. The variance of each sample is
then 1/3 whatever the IF. A Hann spectrum of the first 2^20 samples finds
the two strongest lines between 0.1 and 0.45 of the clock, and the phase
slope of per-chunk DFT sums refines each to a small fraction of a bin of
the full record. The products are evaluated at 2 f1 - f2 and 2 f2 - f1 of
the frequencies found. The result is the power mean of the two products
against the mean tone power, in dBc. The lines are evaluated in chunks of
2^20 samples in float32 with the bits kept packed. On a full record of
this design the estimate took 0.93 s and 136 MB for the bits and 0.57 s
and 99 MB for the analog record (``make model`` at tt, run outside CI on
commit 66e67da).

A record file holds one ASCII header line and a binary payload, as below.
A missing, short, long or garbled record stops the estimate with a one-line
message and exit status 1.

.. list-table::
   :header-rows: 1

   * - Kind
     - Header
     - Payload
   * - bits
     - ``bhavi-record 1 bits length=N seed=2a5ac3e1 clock_hz=F``
     - ceil(N / 8) bytes, first bit as the MSB of the first byte
   * - analog
     - ``bhavi-record 1 analog length=N clock_hz=F``
     - N little-endian float32 values in volts

The one-bit noise in one bin of the full record lies 63.6 dB below the
tones at 0.3 of the full scale, so a product near -60 dBc reads about
1.6 dB high. At the specification's -44 dBc the bias is under 0.05 dB.

10 Self-test controller
=======================

The controller ``selftest`` (``rtl/selftest.sv`` with
``rtl/dither_lfsr.sv``) has the ports listed below. Every register
changes on the falling edge of clk, and rst_n resets them at once.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 17 MHz sample clock, high for 10 ns
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - opens a record at a falling edge when none is running
   * - sample_bit
     - input
     - the comparator's decision, held through its reset phase
   * - dither[7:0]
     - output
     - dither code, the LFSR state's low byte
   * - stream_data
     - output
     - streamed decision, valid while stream_valid is high
   * - stream_valid
     - output
     - high for exactly 34,000,000 clocks of a record
   * - done
     - output
     - high from the edge after the last bit until the next accepted
       start or reset

In reset the LFSR holds its seed ``31'h2A5AC3E1`` (dither code 225) and
every other output is low. The LFSR advances eight steps at every falling
edge, also between records. A start seen at a falling edge E0 while no
record runs reloads the seed, clears the 26-bit record counter and done,
and opens a record. At edges E1 to EN (N = 34,000,000) stream_data takes
the decision made with the code set at the edge before, with stream_valid
high, so the first bit belongs to code 225. At E(N+1) stream_valid falls
and done rises. A start during a record is ignored, and a start held high
past the end of a record opens the next one at E(N+2). A reset during a
record ends it at once, and a new start is needed. stream_data keeps its
last bit outside a record. The first eight codes of a record are 225, 241,
25, 185, 220, 243, 168 and 238.

In the whole-circuit runs the controller acts through d_cosim with one
input vector {rst_n, clk, start, sample_bit} and one output vector
{dither[7:0], stream_data, stream_valid, done}.

The controller passed the stock OpenROAD flow for sky130hd in the same CI
run, from ``flow/config.mk`` and ``flow/constraint.sdc``, with the
figures below. The clock is 58.8 ns with a 10 ns high phase and a 5%
early and late derate on cells and nets. The slow corner is the kit's
sky130_fd_sc_hd__ss_100C_1v60 library and the fast corner its
sky130_fd_sc_hd__ff_n40C_1v95. The comparator's bit arrives at most 7 ns
after the rising edge, the host's start and reset 1 to 5 ns after it, the
DAC has 45 ns from the falling edge to settle the code, and the host takes
the stream 20 ns before its next rising edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Unit
   * - Detailed-route violations
     - 0
     - 0
     - 
   * - Late derate used by the timing
     - 5.00
     - at least 5
     - %
   * - Setup slack, slow corner
     - 1.146
     - at least 0
     - ns
   * - Hold slack, slow corner
     - 0.749
     - at least 0
     - ns
   * - Setup slack, fast corner
     - 2.701
     - at least 0
     - ns
   * - Hold slack, fast corner
     - 0.200
     - at least 0
     - ns
   * - Standard-cell area
     - 3211.8
     - 
     - um2
   * - Standard cells
     - 298
     - 
     - 
   * - Power at the slow corner, the timer's default activity
     - 0.128
     - 
     - mW

The worst setup path at the slow corner ends on a dither output, whose
45 ns budget leaves 3.8 ns after the falling edge, and the worst hold path
at the fast corner is the stream_valid register's own loop. The flow read
its one nominal extraction at both corners. The controller's power is not
in the supply power of section 4. The self-checking bench around the model
(logic_bench) ran the full record twice, with a start part way through the
first and a reset part way through a record between them, and counted no
failure in 68,001,255 clocks. The reset test in Icarus found no output bit
at X or Z among the 11.

11 Layout
=========

The core is 753.5 um by 328.8 um (247,751 um2), with
the quad on the left, the TIA in the middle and the comparator on the
right. It has zero DRC errors in the kit's KLayout deck and in Magic's full
rules, and an LVS match against ``cells/core.spice``, in the same CI run.
The extraction holds 227 MOS devices and 9,300 fF of wiring
capacitance. The TIA's virtual-ground nets run on metal 5 spines, which
leave at most 1.34 ohm between Rin, Rf or Cf and the pair's gates (design
note 5.8).

The matching follows the plan. The quad's switches form a cross-quad with
equal LO routing. The TIA's input pair is a common-centroid array (ABBA
and BAAB rows, each split around an n-tap column, shorted dummies at
every end) inside one guard ring, its loads and second stage are mirrored
about the axis, Rin, Rf and Rz are side-by-side pairs, and the CMFB sense
resistors are interdigitated. The comparator's IF and dither pairs are two
rows, A C D B over B D C A, with end dummies and a centre dummy in each
row, both tail straps on the centreline and the tap tracks in pairs
between vss shields. Its latch PMOS are one interdigitated row with
dummies inside a ring, the latch NMOS lie under them, the first inverters
beside the latch nodes, and the drivers, NOR latch and clock buffer in a
well of their own. The latch NMOS pair is mirrored but not interdigitated
(design note 4.20). The four input networks are one array of equal stripes
and MIM units.

.. image:: core_layout.png

12 Sampler timing
=================

The sample clock runs at 17 MHz (58.8 ns) and is high for 10 ns. The
comparator evaluates while the clock is high and its SR latch holds the
bit while it is low. The controller takes the bit and advances the LFSR on
the falling edge, so the DAC settles during the 48.8 ns low phase while
the comparator is in reset. The first decision after reset follows a whole
low phase, so that the code loaded by the reset has settled like every
later one. In the whole-circuit runs start is high across the first
falling edge, so the second decision repeats the seed's code and is the
first bit of the record. The comparator's own clock edge follows the clock
pin by 0.29 ns at tt on the extraction.

The dither code is the low byte of the LFSR state. The reset state is
``31'h2A5AC3E1``, and an all-zero state reloads it.

13 Curves
=========

The curves below were made by ``doc/plots.py`` from the bench folders of
the CI run of commit 9408aa4. Every one comes from the extracted core but
the record's spectrum, which comes from the model.

Gain against input power comes from the compression bench (one tone,
sampler stopped), and the worse IM3 product against input power from the
twotone bench at -25 dBm and -20 dBm per tone (sampler clocked), with the
slope-2 line through the -25 dBm point.

.. image:: gain_im3.png

The TIA's differential loop gain comes from the tia_loop bench with the
quad in one LO phase.

.. image:: tia_loop_gain.png

The record's spectrum comes from the first mismatch sample of model_im3 at
tt, with the dither subtracted, and the host's reading of the full record
is marked at each line.

.. image:: record_spectrum.png

The IF spectrum and the sampler's inputs come from the twotone bench at
tt.

.. image:: twotone_spectrum.png

.. image:: twotone_sampler.png

14 Known limitations
====================

The following items are open. Each stands in the pending list with its
reason.

* The LO phases are 10.6 ps apart at ss_cold with the extracted core as
  the buffer's load, against 10 ps.
* The TIA's input pair has about 12 ohm of gate resistance per device,
  which the capacitance-only extraction leaves out. A run with it lumped
  at the gates cost 3.8 deg of differential phase margin at ss_cold.
* P1dB is -8.66 dBm at ss_cold against the -8 dBm stretch row.
* The two-tone run on the extracted core took 1119 s at tt in CI,
  against a target of 12 min, and the whole CI run took 40.6 min against
  an aim of 30 min, because the model's block runs share the cores with
  it.
* The comparator's noise in the model is an estimate from .noise, since
  ngspice has no periodic noise analysis; model_im3 bounds the error at
  0 and 0.3 LSB as well.
* The flow reads its one nominal extraction at both timing corners.
* The host's estimate reads a product near -60 dBc about 1.6 dB high at
  0.3 of the full scale, where the one-bit noise in its bin is 63.6 dB
  below the tones. At the specification's -44 dBc the bias is under
  0.05 dB.
