* ---------------------------------------------------------------------------
* tia.spice    fully differential transimpedance amplifier after the quad
* ---------------------------------------------------------------------------

.subckt tia inp inn outp outn vdd vss

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* 42.8 kohm sets 24 uA at tt
XRB     bias_p        vss           vss           sky130_fd_pr__res_high_po    w=0.69  l=89.8
* PMOS unit for every current source, long for output resistance
XMB1    bias_p        bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=20  l=2  nf=4  ad=2.9  as=4.35  pd=21.16  ps=31.74
* 0.8 pF holds bias_p against supply steps
XCB     bias_p        vdd           sky130_fd_pr__cap_mim_m3_1   w=20  l=20

* The replica sits at the input common mode so its unit sees the tail's
* source-drain voltage; the fixed loads then track the tail over corners.
* one PMOS unit, same as the tail
XMB2    bias_replica  bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=20  l=2  nf=4  ad=2.9  as=4.35  pd=21.16  ps=31.74
* input-pair density at one unit of current
XMB3    bias_n        reference     bias_replica  vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=110  l=1  nf=11  ad=17.4  as=17.4  pd=123.48  ps=123.48
* NMOS load unit, long for low noise
XMB4    bias_n        bias_n        bias_source   vss           sky130_fd_pr__nfet_01v8_lvt
+ w=5  l=2  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
* 20 x the load degeneration, five 2.1 kohm units
XRBD1   bias_source   bias_tap1     vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
XRBD2   bias_tap1     bias_tap2     vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
XRBD3   bias_tap2     bias_tap3     vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
XRBD4   bias_tap3     bias_tap4     vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
XRBD5   bias_tap4     vss           vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9

* one PMOS unit for the detector
XMB5    bias_detect   bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=20  l=2  nf=4  ad=2.9  as=4.35  pd=21.16  ps=31.74
* undegenerated NMOS unit
XMB6    bias_detect   bias_detect   vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=5  l=2  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58

* ---------------------------------------------------------------------------
* Reference divider
* ---------------------------------------------------------------------------
* twelve 5 kohm units, reference at 4/12 and limit at 5/12 of vdd
XRD1    vdd           divider11     vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRD2    divider11     divider10     vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRD3    divider10     divider9      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRD4    divider9      divider8      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRD5    divider8      divider7      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRD6    divider7      divider6      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRD7    divider6      limit         vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRD8    limit         reference     vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRD9    reference     divider3      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRD10   divider3      divider2      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRD11   divider2      divider1      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRD12   divider1      vss           vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
* 0.8 pF quiets the reference
XCR     reference     vss           sky130_fd_pr__cap_mim_m3_1   w=20  l=20

* ---------------------------------------------------------------------------
* Input and feedback network
* ---------------------------------------------------------------------------
* Rin 100 ohm
XRIN1   inp           sum_p         sky130_fd_pr__res_generic_po  w=5  l=10.26
XRIN2   inn           sum_n         sky130_fd_pr__res_generic_po  w=5  l=10.26
* 2 x 6.1 pF across the sums, 24 pF per side, holds the loop factor
XCS1    sum_p         sum_n         sky130_fd_pr__cap_mim_m3_1   w=55  l=55
XCS2    sum_n         sum_p         sky130_fd_pr__cap_mim_m3_1   w=55  l=55

* Keep the names of Rf, Cf and XM11: benches/tia_loop.tcl breaks the
* differential loop at their output terminals and the common-mode loop at
* the XM11 gate, and stops if it cannot find them.
* Rf 1.2 kohm
XRF1    outn          sum_p         vss           sky130_fd_pr__res_high_po    w=2.85  l=9.27
XRF2    outp          sum_n         vss           sky130_fd_pr__res_high_po    w=2.85  l=9.27
* Cf 8 pF, IF pole 16.6 MHz
XCF1    outn          sum_p         sky130_fd_pr__cap_mim_m3_1   w=63  l=63
XCF2    outp          sum_n         sky130_fd_pr__cap_mim_m3_1   w=63  l=63

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
* 54 units, 1.3 mA at tt
XM9     tail          bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=20  l=2  nf=4  m=54  ad=2.9  as=4.35  pd=21.16  ps=31.74
* 3000 um for 9.7 mS at 0.64 mA; L=1 for gain
XM1     first_p       sum_p         tail          vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=1000  l=1  nf=100  m=3  ad=145  as=147.9  pd=1029  ps=1049.58
XM2     first_n       sum_n         tail          vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=1000  l=1  nf=100  m=3  ad=145  as=147.9  pd=1029  ps=1049.58
* fixed load, 20 of the 27 tail units per side
XM3     first_p       bias_n        load_p        vss           sky130_fd_pr__nfet_01v8_lvt
+ w=5  l=2  nf=1  m=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
XM4     first_n       bias_n        load_n        vss           sky130_fd_pr__nfet_01v8_lvt
+ w=5  l=2  nf=1  m=20  ad=1.45  as=1.45  pd=10.58  ps=10.58

* The 525 ohm degeneration cuts the fixed loads' noise about tenfold;
* its 0.26 V drop at tt leaves them saturated at ff_hot.
* four 2.1 kohm units in parallel per side
XRLP1   load_p        vss           vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
XRLP2   load_p        vss           vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
XRLP3   load_p        vss           vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
XRLP4   load_p        vss           vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
XRLN1   load_n        vss           vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
XRLN2   load_n        vss           vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
XRLN3   load_n        vss           vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
XRLN4   load_n        vss           vss           sky130_fd_pr__res_high_po    w=1.41  l=7.9
* common-mode controlled load, 7 units of the feedback diode
XM3C    first_p       common_drive  vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=2  l=1  nf=1  m=7  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM4C    first_n       common_drive  vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=2  l=1  nf=1  m=7  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* 4.2 mS at 0.38 mA; narrow so the first stage sits at 0.7 V
XM5     outp          first_p       vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=30  l=0.3  nf=3  ad=5.8  as=5.8  pd=41.16  ps=41.16
XM6     outn          first_n       vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=30  l=0.3  nf=3  ad=5.8  as=5.8  pd=41.16  ps=41.16
* 18 units, 0.45 mA of which 55 uA feeds the sampler network
XM7     outp          bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=20  l=2  nf=4  m=18  ad=2.9  as=4.35  pd=21.16  ps=31.74
XM8     outn          bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=20  l=2  nf=4  m=18  ad=2.9  as=4.35  pd=21.16  ps=31.74
* Miller 1.94 pF
XCC1    first_p       miller_p      sky130_fd_pr__cap_mim_m3_1   w=31  l=31
XCC2    first_n       miller_n      sky130_fd_pr__cap_mim_m3_1   w=31  l=31
* 990 ohm, left-half-plane zero near the output pole
XRZ1    miller_p      outp          sky130_fd_pr__res_generic_po  w=2  l=40
XRZ2    miller_n      outn          sky130_fd_pr__res_generic_po  w=2  l=40

* ---------------------------------------------------------------------------
* Common-mode feedback
* ---------------------------------------------------------------------------
* 40 kohm per side, eight 5 kohm units
XRSP1   outp          sense_p1      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSP2   sense_p1      sense_p2      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSP3   sense_p2      sense_p3      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSP4   sense_p3      sense_p4      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSP5   sense_p4      sense_p5      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSP6   sense_p5      sense_p6      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSP7   sense_p6      sense_p7      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSP8   sense_p7      common_mid    vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSN1   outn          sense_n1      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSN2   sense_n1      sense_n2      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSN3   sense_n2      sense_n3      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSN4   sense_n3      sense_n4      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSN5   sense_n4      sense_n5      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSN6   sense_n5      sense_n6      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSN7   sense_n6      sense_n7      vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
XRSN8   sense_n7      common_mid    vss           sky130_fd_pr__res_high_po    w=0.69  l=9.5
* 0.5 pF across each sense resistor keeps the sense flat past 100 MHz
XCSP    outp          common_mid    sky130_fd_pr__cap_mim_m3_1   w=16  l=16
XCSN    outn          common_mid    sky130_fd_pr__cap_mim_m3_1   w=16  l=16

* two units, 48 uA
XM10    common_tail   bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=20  l=2  nf=4  m=2  ad=2.9  as=4.35  pd=21.16  ps=31.74
* input-pair density, so the tail sees the main tail's voltage
XM11    common_drive  common_mid    common_tail   vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=110  l=1  nf=11  ad=17.4  as=17.4  pd=123.48  ps=123.48
XM12    common_spill  reference     common_tail   vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=110  l=1  nf=11  ad=17.4  as=17.4  pd=123.48  ps=123.48
* diode unit of the controlled loads, short for a fast mirror
XM13    common_drive  common_drive  vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=2  l=1  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
* balances the pair's drains
XM14    common_spill  common_spill  vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=2  l=1  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Start-up pull-down
* ---------------------------------------------------------------------------
* With the inputs near vdd the PMOS pair is off and the loads hold the
* outputs high. This detector compares the input common mode with the
* limit tap and pulls both outputs down until the inputs fall below it.
* It senses the inputs so it keeps pulling while the DC blocks discharge
* through Rf; sensing the outputs let it release early and oscillate.
* 40 kohm per side from the sums
XRDS1   sum_p         input_mid     vss           sky130_fd_pr__res_high_po    w=0.69  l=83.8
XRDS2   sum_n         input_mid     vss           sky130_fd_pr__res_high_po    w=0.69  l=83.8
* one NMOS unit, 24 uA
XM20    detect_tail   bias_detect   vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=5  l=2  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
* wide pair switches within 0.1 V
XM21    detect_mirror input_mid     detect_tail   vss           sky130_fd_pr__nfet_01v8_lvt
+ w=40  l=0.5  nf=4  ad=5.8  as=8.7  pd=41.16  ps=61.74
XM22    vdd           limit         detect_tail   vss           sky130_fd_pr__nfet_01v8_lvt
+ w=40  l=0.5  nf=4  ad=5.8  as=8.7  pd=41.16  ps=61.74
* mirror of two
XM23    detect_mirror detect_mirror vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=2  l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM24    pulldown_gate detect_mirror vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=4  l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
* dead band: sinks one unit, so the pull-down stays off below the limit
XM25    pulldown_gate bias_detect   vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=5  l=2  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
* diode of the pull-down mirror
XM26    pulldown_gate pulldown_gate vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=1  l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* 40 x, about 1 mA per side, beats the 0.45 mA PMOS loads
XM27    outp          pulldown_gate vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=40  l=0.15  nf=4  ad=5.8  as=8.7  pd=41.16  ps=61.74
XM28    outn          pulldown_gate vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=40  l=0.15  nf=4  ad=5.8  as=8.7  pd=41.16  ps=61.74

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* sums: 200 um of met2 across the 3000 um pair at 0.1 fF/um
CWSP    sum_p         vss           20f
CWSN    sum_n         vss           20f
* first stage: 80 um of met1 at 0.1 fF/um
CWFP    first_p       vss           8f
CWFN    first_n       vss           8f
* outputs: 100 um of met2 to the pins at 0.1 fF/um
CWOP    outp          vss           10f
CWON    outn          vss           10f
* sense midpoint: 50 um of met1 at 0.1 fF/um
CWCM    common_mid    vss           5f

.ends tia
