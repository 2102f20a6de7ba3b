.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==================
BHAVI design notes
==================

Each note records a failure met while the blocks were designed, its cause
and the fix. Figures are from schematic runs of the block's own bench at
the corner named.

1 LO buffer
===========

1.1 Duty cycle at ss_cold
   The first chain, with PMOS devices 2.25 times the NMOS width, gave a
   duty cycle of 52.8% at ss_cold, because the plain pfet_01v8 has little
   overdrive at 1.62 V and -40 C. The PMOS devices were widened to 2.8
   times the NMOS, which gives 51.4% at ss_cold and 50.2% at tt.

1.2 Skew between the phases at ss_cold
   The pass gate that stands for one inverter in the negative phase is
   slower than that inverter at ss_cold, so the phases were 41 ps apart.
   Three attempts were made. A cross-coupled pair between the
   second-stage outputs at a third of their drive and a wider NMOS in the
   pass gate brought it to 19 ps (a second pair at the first stage made
   the duty cycle worse, 54.7% at tt, and was removed). Widening the pass
   gate's PMOS to 30 um brought it to 10.6 ps at ss_cold, 3.7 ps at tt
   and 8.0 ps at ff_hot. A cross-coupled pair at the outputs, a quarter of
   the final drivers, left ss_cold at 11.1 ps and raised the power at tt
   to 2.19 mW, so it was removed. The remaining skew comes from the lon
   rising edge, which ends in a PMOS pull-up, against the lop falling
   edge, which ends in an NMOS pull-down, and their ratio moves with the
   process corner. The row lo_skew stays open at 10.6 ps.

2 Dither DAC
============

2.1 Unit resistor area
   A unit of 1,300 um2 needs a res_high_po width that the kit does not
   offer, and parallel segments add enough poly capacitance that the
   ss_cold settling reached 45.7 ns. Single units of 5.73 um by 89.2 um
   (513 um2) reach 0.096% mismatch with the kit's own coefficient and
   were kept.

2.2 Settling margin at ss_cold
   The first sizing settled in 44.6 ns at ss_cold into the comparator's
   network. Larger bit buffers (driver delay 0.59 ns to 0.37 ns) and a
   narrower output resistor bring it to 42.3 ns with the real comparator.

2.3 Final value of a settling step
   Taking the final value from the end of each clock period read the
   settling time about 0.45 ns short. The final values now come from a DC
   sweep of the same loaded network.

2.4 Settling at the fast-process, high-resistor crossing
   With ff devices and resistors and capacitors high, the worst step
   settles in 45.24 ns against 45 ns, mostly in the comparator's input
   network. This is not fixed yet.

3 Whole circuit
===============

3.1 First decision after reset
   The first whole-circuit run took its first decision 3 ns after the
   reset had loaded the first dither code, so the DAC had not settled and
   the line fit of the dither levels failed for 33 of 36 decisions. The
   sample clock now starts after a whole low phase, as every later code
   has.

3.2 Sampled IM3 over 33 points
   The 34-point DFT at the clock edges dropped the last edge of the
   window, because that decision is read after the end of the run. The
   33-point record was not coherent and the sampled IM3 read 41 dB high.
   The edges of the window are now collected before the decision read,
   and a count other than 34 is an error.

3.3 Time step of the two-tone run
   With the largest step at 40 ps the IIP3 at tt read 7.14 dBm, against
   7.44 dBm at 20 ps and 7.49 dBm at 10 ps. The run keeps 20 ps, which
   takes 17.5 min on one thread against 24.3 min at 10 ps.

3.4 Redirection in ngspice expressions
   The start-up and noise decks compared two measures with ``>`` inside
   ``let``, which ngspice takes as output redirection, so each run wrote a
   stray file and the comparison was lost. Both decks use ``gt`` now.

4 Comparator
============

4.1 Decisions at small inputs
   With 100 ps steps and the default tolerance, decisions came out wrong
   even at 12 mV on the gates. The threshold bench runs at reltol 1e-5,
   checked against 5 ps runs, and the speed bench at a 10 ps step.

4.2 Memory of the previous decision
   With one inverter between the StrongARM and a NAND latch, the held bit
   loaded the two latch nodes unequally and the threshold depended on the
   previous decision by 3.6 mV at ff_hot. Two inverters per side and a NOR
   latch bring it under 0.01 mV.

4.3 Shared tail
   One tail for both pairs turned a common-mode difference between IF and
   dither into a gain shift of 0.31 LSB at tt. Each pair has its own tail,
   which gives 0.11 LSB.

4.4 Threshold search out of range
   The threshold bench's range check could never fire, because a search
   moves at most 1.88 steps and the check asked for 1.9. A threshold beyond
   the search range was recorded at the range's end. The check now follows
   the reach of the search, and an out-of-range search is repeated from its
   end point with the wide step, at most twice, before the run is voided.

4.5 Threshold linearity with mismatch
   With five fixed-seed mismatch samples at tt, the dynamic INL is 0.12 to
   1.21 LSB against 0.25 LSB, with offsets of -124 mV to +101 mV referred to
   the IF. Offsets injected one device at a time showed the cause. A latch
   PMOS offset of 30 mV appears as 286 mV at the IF and bows the threshold,
   because the pairs run at a large overdrive and their gain before the
   latch falls at the dither extremes. The low-Vt PMOS of the pairs has a
   mismatch constant of 10.9 mV um, against 5.9 mV um for the regular PMOS.
   A second sizing with regular PMOS pairs of 8 um by 0.5 um and latch
   devices of 4 um cut the offsets to about 25 mV in two partial runs, but
   left steps of 2 to 5 mV in the threshold and a slope difference between
   the two common-mode cases that is not explained yet, so it was not
   taken. After the middle capacitors of note 4.6 were added, the mismatch draws
   changed with the instance list. In the CI run two samples give 0.40 and
   0.80 LSB and the other three have offsets of 235 to 415 mV at the IF,
   beyond the threshold search, so the offset itself is out of the
   dither's margin. The row comparator_dynamic_inl stays open.

4.6 Folding product at ff_hot
   With one RC pole at each comparator input, the 870.0 MHz product at the
   IF input was -78.0 dBc at ff_hot, where the pole moves to 43 MHz, and
   the sampled IM3 read 1.47 dB high. Each series resistor is now split
   with 0.3 pF at its middle, equal on all four inputs. At ff_hot the
   product falls to -86.7 dBc and the sampled IM3 agrees within 0.16 dB.
   The dither settles in 44.6 ns at ss_cold, against 42.3 ns before and
   45 ns allowed.

4.7 Offset of the untrimmed comparator
   The third sizing takes the offset at its cause. The pairs are plain
   pfet_01v8 of 8 um by 1 um, which fit because the 4:1 input networks
   put their gates near 0.15 V, so even at ss_cold the tail has about
   0.3 V. The tails are wide triode switches, which keeps the pairs at
   about 1 V of overdrive and linear over the whole dither. Their gain
   before the latch is then only about 1.7, so the latch PMOS are 32 um
   wide at minimum length. At 0.5 um length they regenerated in 6.5 ns at
   ss_cold, against 5 ns allowed. An NMOS on each tail discharges it while
   the clock is low. Tails limited to a small current gave the pairs only
   0.17 V of overdrive, and they saturated over the dither (INL 2.4 to
   3.2 LSB in a reduced bench). With this sizing a 10 mV offset on one
   latch PMOS moves the IF threshold by 23 mV, against 286 mV for 30 mV
   before. The offsets of the five mismatch samples fall to -29 mV to
   +40 mV (28 mV one sigma) and their INL to 0.04 to 0.40 LSB. The fifth
   sample keeps a bow of about 0.4 LSB, which halves with ideal resistors
   in the input networks, and its mechanism is not found yet. In the
   whole-circuit run the larger pairs' kickback, which depends on each
   decision, spreads over the spectrum at the IF taps, and the 870 MHz bin
   read -81.4 dBc at tt and -78.5 dBc at ff_hot (its neighbours -77 to
   -91 dBc), which fails alias_suppression. This sizing was therefore taken
   out again, and the comparator keeps its first sizing, with the input
   networks of note 4.6, until the kickback of a larger pair is reduced.
