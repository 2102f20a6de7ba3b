* ---------------------------------------------------------------------------
* comparator.spice    dithered one-bit sampler, PMOS StrongARM
* ---------------------------------------------------------------------------

.subckt comparator inp inn dp dn clk bit vdd vss

* ---------------------------------------------------------------------------
* Input networks
* ---------------------------------------------------------------------------
* Each input divides 4:1 to vss through a 2.02 kohm, 2.35 pF tap, pole
* 33.7 MHz at tt. The dither series resistor is 3.0 kohm short of the IF
* one, so that the DAC's own output resistance completes it. A 0.3 pF
* middle node on each input adds a pole near 200 MHz, which holds the
* 870 MHz commutation product under -80 dBc at ff_hot.

* IF series 8.0 kohm in two halves, 1.41 um for matching
XRSIP1 inp              middle_inp       vss          sky130_fd_pr__res_high_po  w=1.41  l=16.155
XRSIP2 middle_inp       tap_inp          vss          sky130_fd_pr__res_high_po  w=1.41  l=16.155
XRSIN1 inn              middle_inn       vss          sky130_fd_pr__res_high_po  w=1.41  l=16.155
XRSIN2 middle_inn       tap_inn          vss          sky130_fd_pr__res_high_po  w=1.41  l=16.155
* dither series 5.0 kohm, the DAC's 3.0 kohm ahead of the first kohm
XRSDP1 dp               middle_dp        vss          sky130_fd_pr__res_high_po  w=1.41  l=3.12
XRSDP2 middle_dp        tap_dp           vss          sky130_fd_pr__res_high_po  w=1.41  l=16.155
XRSDN1 dn               middle_dn        vss          sky130_fd_pr__res_high_po  w=1.41  l=3.12
XRSDN2 middle_dn        tap_dn           vss          sky130_fd_pr__res_high_po  w=1.41  l=16.155
* middle 0.3 pF, second pole near 200 MHz against the 870 MHz product
XCMIP  middle_inp       vss              sky130_fd_pr__cap_mim_m3_1  w=12    l=12
XCMIN  middle_inn       vss              sky130_fd_pr__cap_mim_m3_1  w=12    l=12
XCMDP  middle_dp        vss              sky130_fd_pr__cap_mim_m3_1  w=12    l=12
XCMDN  middle_dn        vss              sky130_fd_pr__cap_mim_m3_1  w=12    l=12
* shunt 2.7 kohm, sets 4:1
XRTIP  tap_inp          vss              vss          sky130_fd_pr__res_high_po  w=1.41  l=10.52
XRTIN  tap_inn          vss              vss          sky130_fd_pr__res_high_po  w=1.41  l=10.52
XRTDP  tap_dp           vss              vss          sky130_fd_pr__res_high_po  w=1.41  l=10.52
XRTDN  tap_dn           vss              vss          sky130_fd_pr__res_high_po  w=1.41  l=10.52
* tap 2.33 pF, sets the pole
XCTIP  tap_inp          vss              sky130_fd_pr__cap_mim_m3_1  w=34    l=34
XCTIN  tap_inn          vss              sky130_fd_pr__cap_mim_m3_1  w=34    l=34
XCTDP  tap_dp           vss              sky130_fd_pr__cap_mim_m3_1  w=34    l=34
XCTDN  tap_dn           vss              sky130_fd_pr__cap_mim_m3_1  w=34    l=34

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
* drives two tails and four resets
XMCN3  clock_inverse    clock_stage_two  vss          vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
XMCP3  clock_inverse    clock_stage_two  vdd          vdd  sky130_fd_pr__pfet_01v8      w=2.5   l=0.15  nf=1
+ ad=0.725   as=0.725   pd=5.58   ps=5.58

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------
* Each pair has a tail of its own, since a shared one steers current
* between the pairs as the IF common mode moves.

* tails, triode switches
XMTI   tail_if          clock_inverse    vdd          vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58   ps=4.58
XMTD   tail_dither      clock_inverse    vdd          vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58   ps=4.58
* IF pair, small for low kickback
XMIP   drain_inp        tap_inp          tail_if      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   nf=1
+ ad=0.58    as=0.58    pd=4.58   ps=4.58
XMIN   drain_inn        tap_inn          tail_if      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   nf=1
+ ad=0.58    as=0.58    pd=4.58   ps=4.58
* dither pair, identical
XMDP   drain_inp        tap_dp           tail_dither  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   nf=1
+ ad=0.58    as=0.58    pd=4.58   ps=4.58
XMDN   drain_inn        tap_dn           tail_dither  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5   nf=1
+ ad=0.58    as=0.58    pd=4.58   ps=4.58
* cross-coupled PMOS, low node capacitance
XMLP   latch_inp        latch_inn        drain_inp    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
XMLN   latch_inn        latch_inp        drain_inn    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
* cross-coupled NMOS, regeneration
XMNP   latch_inp        latch_inn        vss          vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
XMNN   latch_inn        latch_inp        vss          vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58   ps=2.58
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

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* taps: 40 um of met2 at 0.1 fF/um
CWTIP  tap_inp          vss              4f
CWTIN  tap_inn          vss              4f
CWTDP  tap_dp           vss              4f
CWTDN  tap_dn           vss              4f
* shared drains: 15 um of met1 at 0.1 fF/um
CWDP   drain_inp        vss              1.5f
CWDN   drain_inn        vss              1.5f
* latch nodes: 10 um of met1 at 0.1 fF/um
CWLP   latch_inp        vss              1f
CWLN   latch_inn        vss              1f
* clock: 30 um of met1 at 0.1 fF/um
CWCK   clock_inverse    vss              3f
* bit: 20 um of met2 at 0.1 fF/um
CWBT   bit              vss              2f

.ends comparator
