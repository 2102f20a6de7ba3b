* ---------------------------------------------------------------------------
* comparator.spice    dithered one-bit sampler, PMOS StrongARM
* ---------------------------------------------------------------------------

.subckt comparator inp inn dp dn clk bit vdd vss

* ---------------------------------------------------------------------------
* Input networks
* ---------------------------------------------------------------------------
* Each input divides 4:1 to vss through 48.0 kohm in three sections of
* 12.0, 18.0 and 18.0 kohm and 16.2 kohm at the tap, with its -3 dB point
* near 35 MHz at tt. The dither side's first section is 3.0 kohm short, so
* that the DAC's own output resistance completes it and all four inputs
* see the same source. Keep the largest capacitor at the first node,
* since the three near-equal poles then reject the 870 MHz product 13 to
* 18 dB deeper than two sections did and still settle the dither faster.
* Keep the resistance high and the capacitance low for these poles, since
* the networks draw their current through the TIA's output stage, whose
* third-order distortion grows with the cube of that current.

* IF series, first section, 12.0 kohm
XRSIP1 inp              first_inp        vss          sky130_fd_pr__res_high_po_1p41  l=50.90
XRSIN1 inn              first_inn        vss          sky130_fd_pr__res_high_po_1p41  l=50.90
* dither series, first section less the DAC, 9.0 kohm
XRSDP1 dp               first_dp         vss          sky130_fd_pr__res_high_po_1p41  l=37.87
XRSDN1 dn               first_dn         vss          sky130_fd_pr__res_high_po_1p41  l=37.87
* series, second section, 18.0 kohm
XRSIP2 first_inp        middle_inp       vss          sky130_fd_pr__res_high_po_1p41  l=76.96
XRSIN2 first_inn        middle_inn       vss          sky130_fd_pr__res_high_po_1p41  l=76.96
XRSDP2 first_dp         middle_dp        vss          sky130_fd_pr__res_high_po_1p41  l=76.96
XRSDN2 first_dn         middle_dn        vss          sky130_fd_pr__res_high_po_1p41  l=76.96
* series, third section, 18.0 kohm
XRSIP3 middle_inp       tap_inp          vss          sky130_fd_pr__res_high_po_1p41  l=76.96
XRSIN3 middle_inn       tap_inn          vss          sky130_fd_pr__res_high_po_1p41  l=76.96
XRSDP3 middle_dp        tap_dp           vss          sky130_fd_pr__res_high_po_1p41  l=76.96
XRSDN3 middle_dn        tap_dn           vss          sky130_fd_pr__res_high_po_1p41  l=76.96
* shunt, 16.2 kohm, sets 4:1
XRTIP  tap_inp          vss              vss          sky130_fd_pr__res_high_po_1p41  l=69.14
XRTIN  tap_inn          vss              vss          sky130_fd_pr__res_high_po_1p41  l=69.14
XRTDP  tap_dp           vss              vss          sky130_fd_pr__res_high_po_1p41  l=69.14
XRTDN  tap_dn           vss              vss          sky130_fd_pr__res_high_po_1p41  l=69.14
* first node, three 64 fF units, lowest pole
XCFIP1 first_inp        vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCFIP2 first_inp        vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCFIP3 first_inp        vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCFIN1 first_inn        vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCFIN2 first_inn        vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCFIN3 first_inn        vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCFDP1 first_dp         vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCFDP2 first_dp         vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCFDP3 first_dp         vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCFDN1 first_dn         vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCFDN2 first_dn         vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCFDN3 first_dn         vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
* middle node, two units, second pole
XCMIP1 middle_inp       vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCMIP2 middle_inp       vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCMIN1 middle_inn       vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCMIN2 middle_inn       vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCMDP1 middle_dp        vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCMDP2 middle_dp        vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCMDN1 middle_dn        vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCMDN2 middle_dn        vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
* tap, two units, third pole
XCTIP1 tap_inp          vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCTIP2 tap_inp          vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCTIN1 tap_inn          vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCTIN2 tap_inn          vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCTDP1 tap_dp           vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCTDP2 tap_dp           vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCTDN1 tap_dn           vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45
XCTDN2 tap_dn           vss              sky130_fd_pr__cap_mim_m3_1  w=5.45  l=5.45

* ---------------------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------------------
* minimum load on the clock pin
XMCN1  clock_stage_one  clk              vss          vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1
+ ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMCP1  clock_stage_one  clk              vdd          vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
* second stage, light load
XMCN2  clock_stage_two  clock_stage_one  vss          vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1
+ ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMCP2  clock_stage_two  clock_stage_one  vdd          vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
* two tails, six resets
XMCN3  clock_inverse    clock_stage_two  vss          vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCP3  clock_inverse    clock_stage_two  vdd          vdd  sky130_fd_pr__pfet_01v8      w=2.5   l=0.15  nf=1
+ ad=0.725   as=0.725   pd=5.58   ps=5.58

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------
* Each pair has a tail of its own, since a shared one steers current
* between the pairs as the IF common mode moves. The gates sit near
* 0.15 V, so plain PMOS pairs keep their overdrive even at ss_cold and
* stay linear over the full dither; keep the tails wide so that this
* holds. Their gain before the latch is low, so the latch PMOS are wide,
* since their mismatch reaches the taps divided by that gain.

* Tails, wide triode switches, each drawn as two halves at the ends of
* the pair rows so that both sides see the same tail wiring.
XMTI1  tail_if          clock_inverse    vdd          vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58   ps=8.58
XMTI2  tail_if          clock_inverse    vdd          vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58   ps=8.58
XMTD1  tail_dither      clock_inverse    vdd          vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58   ps=8.58
XMTD2  tail_dither      clock_inverse    vdd          vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58   ps=8.58
* IF pair, regular Vt for matching
XMIP   drain_inp        tap_inp          tail_if      vdd  sky130_fd_pr__pfet_01v8      w=8     l=1     nf=2
+ ad=1.16    as=2.32    pd=8.58   ps=17.16
XMIN   drain_inn        tap_inn          tail_if      vdd  sky130_fd_pr__pfet_01v8      w=8     l=1     nf=2
+ ad=1.16    as=2.32    pd=8.58   ps=17.16
* dither pair, identical
XMDP   drain_inp        tap_dp           tail_dither  vdd  sky130_fd_pr__pfet_01v8      w=8     l=1     nf=2
+ ad=1.16    as=2.32    pd=8.58   ps=17.16
XMDN   drain_inn        tap_dn           tail_dither  vdd  sky130_fd_pr__pfet_01v8      w=8     l=1     nf=2
+ ad=1.16    as=2.32    pd=8.58   ps=17.16
* pair rows' end dummies, off, gate and outer column at vdd
XMPE1  tail_if          vdd              vdd          vdd  sky130_fd_pr__pfet_01v8      w=4     l=1     nf=1
+ ad=0       as=1.16    pd=0      ps=8.58
XMPE2  tail_if          vdd              vdd          vdd  sky130_fd_pr__pfet_01v8      w=4     l=1     nf=1
+ ad=0       as=1.16    pd=0      ps=8.58
XMPE3  tail_if          vdd              vdd          vdd  sky130_fd_pr__pfet_01v8      w=4     l=1     nf=1
+ ad=0       as=1.16    pd=0      ps=8.58
XMPE4  tail_if          vdd              vdd          vdd  sky130_fd_pr__pfet_01v8      w=4     l=1     nf=1
+ ad=0       as=1.16    pd=0      ps=8.58
* pair rows' centre dummies, off, between the dither pair's sources,
* which they split so that each tail has four source columns
XMPM1  tail_dither      vdd              tail_dither  vdd  sky130_fd_pr__pfet_01v8      w=4     l=1     nf=1
+ ad=0       as=0       pd=0      ps=0
XMPM2  tail_dither      vdd              tail_dither  vdd  sky130_fd_pr__pfet_01v8      w=4     l=1     nf=1
+ ad=0       as=0       pd=0      ps=0
* Make the cross-coupled PMOS low-Vt, since the drains must charge to
* their threshold before the latch acts: at 0.15 um regular Vt the drawn
* latch decided at 1 mV in 5.8 ns at ss_cold. Keep the wide integrating
* capacitors with them, since the lower threshold lowers the gain ahead
* of the latch. Four 8 um fingers each, two units of two interleaved.
XMLP   latch_inp        latch_inn        drain_inp    vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.35  nf=4
+ ad=4.64    as=6.96    pd=33.16  ps=49.74
XMLN   latch_inn        latch_inp        drain_inn    vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.35  nf=4
+ ad=4.64    as=6.96    pd=33.16  ps=49.74
* latch row's dummies, off, gates at vdd: one at each end, three between
* the units, which join the two drains
XMDLE1 drain_inp        vdd              vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  nf=1
+ ad=0       as=2.32    pd=0      ps=16.58
XMDLE2 drain_inn        vdd              vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  nf=1
+ ad=0       as=2.32    pd=0      ps=16.58
XMDLM1 drain_inp        vdd              drain_inn    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  nf=1
+ ad=0       as=0       pd=0      ps=0
XMDLM2 drain_inp        vdd              drain_inn    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  nf=1
+ ad=0       as=0       pd=0      ps=0
XMDLM3 drain_inp        vdd              drain_inn    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  nf=1
+ ad=0       as=0       pd=0      ps=0
* cross-coupled NMOS, regeneration
XMNP   latch_inp        latch_inn        vss          vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58   ps=8.58
XMNN   latch_inn        latch_inp        vss          vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58   ps=8.58
* Discharge the tails while the clock is low, so that each decision
* starts from the same tail charge and none of the last one remains.
XMRTI  tail_if          clock_inverse    vss          vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58   ps=1.58
XMRTD  tail_dither      clock_inverse    vss          vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58   ps=1.58
* Integrate the pair current on the shared drains before the latch
* engages. The larger gain ahead of the latch divides its offset, which
* would otherwise bow the threshold at the ends of the dither, where the
* pairs' gain falls. Drawn over the upper pair row, 3.3 um squares.
XCDP   drain_inp        vss              sky130_fd_pr__cap_mim_m3_1  w=3.3   l=3.3
XCDN   drain_inn        vss              sky130_fd_pr__cap_mim_m3_1  w=3.3   l=3.3
* resets, small, 48 ns to act
XMRDP  drain_inp        clock_inverse    vss          vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58   ps=1.58
XMRDN  drain_inn        clock_inverse    vss          vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58   ps=1.58
XMRLP  latch_inp        clock_inverse    vss          vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58   ps=1.58
XMRLN  latch_inn        clock_inverse    vss          vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58   ps=1.58

* ---------------------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------------------
* A positive input starves the inp side, so latch_inn rises and sets bit.
* Keep two inverters between each latch node and the NOR latch, since with
* one the held bit loads the latch nodes unequally and moves the next
* threshold by up to 3.6 mV.

* first buffers, minimum load
XMSIN  set_inverse      latch_inn        vss          vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1
+ ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMSIP  set_inverse      latch_inn        vdd          vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
XMRIN  reset_inverse    latch_inp        vss          vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1
+ ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMRIP  reset_inverse    latch_inp        vdd          vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
* second buffers, isolate the state
XMSBN  set              set_inverse      vss          vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1
+ ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMSBP  set              set_inverse      vdd          vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
XMRBN  reset            reset_inverse    vss          vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1
+ ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMRBP  reset            reset_inverse    vdd          vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
* NOR set side, series PMOS doubled
XMSNA  bit_inverse      set              vss          vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1
+ ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMSNB  bit_inverse      bit              vss          vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1
+ ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMSPA  stack_set        set              vdd          vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58   ps=4.58
XMSPB  bit_inverse      bit              stack_set    vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58   ps=4.58
* NOR reset side, same sizes
XMRNA  bit              reset            vss          vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1
+ ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMRNB  bit              bit_inverse      vss          vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1
+ ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMRPA  stack_reset      reset            vdd          vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58   ps=4.58
XMRPB  bit              bit_inverse      stack_reset  vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58   ps=4.58

.ends comparator
