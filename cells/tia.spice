* ---------------------------------------------------------------------------
* tia.spice    fully differential transimpedance amplifier after the quad
* ---------------------------------------------------------------------------

.subckt tia inp inn outp outn vdd vss

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The unit current is an NMOS gate-source voltage over a high-po resistor.
* Both rise at ss_cold and fall at ff_hot, so the unit holds within a few
* percent where a supply-referred resistor lost 37% at ss_cold.
* PMOS unit, one 10 um finger at L=1, 24 uA
XMB1    bias_p        bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=10  l=1  nf=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
* one PMOS unit into the sense device
XMB7    bias_drive    bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=10  l=1  nf=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
* wide for a low, cold-rising gate voltage
XMB8    bias_drive    bias_set      vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=40  l=2  nf=1  ad=11.6  as=11.6  pd=80.58  ps=80.58
* follower that closes the loop
XMB9    bias_p        bias_drive    bias_set      vss           sky130_fd_pr__nfet_01v8_lvt
+ w=40  l=1  nf=1  ad=11.6  as=11.6  pd=80.58  ps=80.58
* 22.5 kohm sets 24 uA at tt
XRB     bias_set      vss           vss           sky130_fd_pr__res_high_po_0p69  l=45
* 0.8 pF holds bias_p against supply steps
XCB     bias_p        vdd           sky130_fd_pr__cap_mim_m3_1   w=20  l=20

* Start-up: with no current the sense gate sits at vss, the weak pull-up
* raises bias_start and the kick device draws current from bias_p into the
* resistor until the sense device takes the pull-up's current away. A kick
* to vss instead held bias_p below bias_set at ss_cold and locked the loop.
* weak pull-up, under 1 uA
XMS1    bias_start    vss           vdd           vdd           sky130_fd_pr__pfet_01v8
+ w=0.42  l=8  nf=1  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
* quarter of the sense device
XMS2    bias_start    bias_set      vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=10  l=2  nf=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
* kick from the PMOS diode into the resistor
XMS3    bias_p        bias_start    bias_set      vss           sky130_fd_pr__nfet_01v8_lvt
+ w=1  l=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* The replica's gate follows the sums' mid-point, so its unit sees the
* tail's source-drain voltage; the fixed loads then track the tail over
* corners and while the DC blocks settle. With the gate on the reference
* the output followed the slow input common mode and settled in 4.5 us at
* ss_cold.
* one PMOS unit, same as the tail
XMB2    bias_replica  bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=10  l=1  nf=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
* input-pair density at one unit of current
XMB3    bias_n        input_mid     bias_replica  vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=110  l=1  nf=2  ad=15.95  as=31.9  pd=110.58  ps=221.16
* NMOS load unit, long for low noise
XMB4    bias_n        bias_n        bias_source   vss           sky130_fd_pr__nfet_01v8_lvt
+ w=5  l=2  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
* 23.5 x the load degeneration, five 2.1 kohm units
XRBD1   bias_source   bias_tap1     vss           sky130_fd_pr__res_high_po_1p41  l=7.9
XRBD2   bias_tap1     bias_tap2     vss           sky130_fd_pr__res_high_po_1p41  l=7.9
XRBD3   bias_tap2     bias_tap3     vss           sky130_fd_pr__res_high_po_1p41  l=7.9
XRBD4   bias_tap3     bias_tap4     vss           sky130_fd_pr__res_high_po_1p41  l=7.9
XRBD5   bias_tap4     vss           vss           sky130_fd_pr__res_high_po_1p41  l=7.9

* one PMOS unit for the detector
XMB5    bias_detect   bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=10  l=1  nf=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
* undegenerated NMOS unit
XMB6    bias_detect   bias_detect   vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=5  l=2  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58

* ---------------------------------------------------------------------------
* Reference divider
* ---------------------------------------------------------------------------
* twelve 5 kohm units, reference at 4/12 and limit at 5/12 of vdd
XRD1    vdd           divider11     vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRD2    divider11     divider10     vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRD3    divider10     divider9      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRD4    divider9      divider8      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRD5    divider8      divider7      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRD6    divider7      divider6      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRD7    divider6      limit         vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRD8    limit         reference     vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRD9    reference     divider3      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRD10   divider3      divider2      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRD11   divider2      divider1      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRD12   divider1      vss           vss           sky130_fd_pr__res_high_po_0p69  l=9.5
* 0.8 pF quiets the reference
XCR     reference     vss           sky130_fd_pr__cap_mim_m3_1   w=20  l=20

* ---------------------------------------------------------------------------
* Input and feedback network
* ---------------------------------------------------------------------------
* Rin 100 ohm
XRIN1   inp           sum_p         sky130_fd_pr__res_generic_po  w=5  l=10.26
XRIN2   inn           sum_n         sky130_fd_pr__res_generic_po  w=5  l=10.26
* 12.6 pF across the sums in 28 um units, half each way round, holds the
* loop factor
XCS1    sum_p         sum_n         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCS2    sum_n         sum_p         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCS3    sum_p         sum_n         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCS4    sum_n         sum_p         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCS5    sum_p         sum_n         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCS6    sum_n         sum_p         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCS7    sum_p         sum_n         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCS8    sum_n         sum_p         sky130_fd_pr__cap_mim_m3_1   w=28  l=28

* Rf and Cf are the only devices between an output and a sum; the loop
* bench breaks the differential loop there.
* Rf 1.2 kohm
XRF1    outn          sum_p         vss           sky130_fd_pr__res_high_po_2p85  l=9.27
XRF2    outp          sum_n         vss           sky130_fd_pr__res_high_po_2p85  l=9.27
* Cf 7.9 pF in five 28 um units, IF pole 16.7 MHz
XCF1    outn          sum_p         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCF2    outn          sum_p         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCF3    outn          sum_p         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCF4    outn          sum_p         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCF5    outn          sum_p         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCF6    outp          sum_n         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCF7    outp          sum_n         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCF8    outp          sum_n         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCF9    outp          sum_n         sky130_fd_pr__cap_mim_m3_1   w=28  l=28
XCF10   outp          sum_n         sky130_fd_pr__cap_mim_m3_1   w=28  l=28

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
* 54 units in two halves of three 90 um fingers, 1.3 mA
XM9     tail          bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=540  l=1  nf=6  ad=104.4  as=104.4  pd=722.32  ps=722.32
* 3000 um for 9.7 mS at 0.64 mA; L=1 for gain; 94 um fingers
XM1     first_p       sum_p         tail          vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=3000  l=1  nf=32  ad=435  as=462.19  pd=3009.28  ps=3197.36
XM2     first_n       sum_n         tail          vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=3000  l=1  nf=32  ad=435  as=462.19  pd=3009.28  ps=3197.36
* fixed load, 23.5 of the 27 tail units per side
XM3     first_p       bias_n        load_p        vss           sky130_fd_pr__nfet_01v8_lvt
+ w=117.5  l=2  nf=2  ad=17.0375  as=34.075  pd=118.08  ps=236.16
XM4     first_n       bias_n        load_n        vss           sky130_fd_pr__nfet_01v8_lvt
+ w=117.5  l=2  nf=2  ad=17.0375  as=34.075  pd=118.08  ps=236.16

* The 447 ohm degeneration cuts the fixed loads' noise about tenfold;
* its 0.26 V drop at tt leaves them saturated at ff_hot.
* four 1.79 kohm units in parallel per side, 23.5 x the replica's
XRLP1   load_p        vss           vss           sky130_fd_pr__res_high_po_1p41  l=6.54
XRLP2   load_p        vss           vss           sky130_fd_pr__res_high_po_1p41  l=6.54
XRLP3   load_p        vss           vss           sky130_fd_pr__res_high_po_1p41  l=6.54
XRLP4   load_p        vss           vss           sky130_fd_pr__res_high_po_1p41  l=6.54
XRLN1   load_n        vss           vss           sky130_fd_pr__res_high_po_1p41  l=6.54
XRLN2   load_n        vss           vss           sky130_fd_pr__res_high_po_1p41  l=6.54
XRLN3   load_n        vss           vss           sky130_fd_pr__res_high_po_1p41  l=6.54
XRLN4   load_n        vss           vss           sky130_fd_pr__res_high_po_1p41  l=6.54
* common-mode controlled load, 3.5 units of the feedback diode. A share
* of 7 units gave the common-mode loop a gain shelf near 0 dB from 40 to
* 150 MHz and 3 degrees of margin on the extraction at ss_cold. Fingers
* match the diode's 2 um, since one wide finger mirrored 7.7 times, not 7.
XM3C    first_p       common_drive  vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=14  l=1  nf=7  ad=2.32  as=2.32  pd=18.32  ps=18.32
XM4C    first_n       common_drive  vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=14  l=1  nf=7  ad=2.32  as=2.32  pd=18.32  ps=18.32

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* 90 um so the first stage sits near 0.7 V at 1.3 mA
XM5     outp          first_p       vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=90  l=0.3  nf=4  ad=13.05  as=19.575  pd=91.16  ps=136.74
XM6     outn          first_n       vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=90  l=0.3  nf=4  ad=13.05  as=19.575  pd=91.16  ps=136.74
* The comparator's networks add to the output current, and the stage's
* third-order distortion grows with the cube of that current over its
* bias; the sources therefore carry twice the current the peak load needs.
* 54 units in 90 um fingers, 1.3 mA
XM7     outp          bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=540  l=1  nf=6  ad=78.3  as=104.4  pd=541.74  ps=722.32
XM8     outn          bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=540  l=1  nf=6  ad=78.3  as=104.4  pd=541.74  ps=722.32
* Miller 1.97 pF in two 22 um units per side
XCC1    first_p       miller_p      sky130_fd_pr__cap_mim_m3_1   w=22  l=22
XCC2    first_p       miller_p      sky130_fd_pr__cap_mim_m3_1   w=22  l=22
XCC3    first_n       miller_n      sky130_fd_pr__cap_mim_m3_1   w=22  l=22
XCC4    first_n       miller_n      sky130_fd_pr__cap_mim_m3_1   w=22  l=22
* The loop gain past the zero grows with the output stage's gm times
* this resistor, so it halves with the gm's doubling to keep the
* crossovers near 110 MHz differential and 40 MHz common mode.
* 495 ohm, left-half-plane zero near the output pole
XRZ1    miller_p      outp          sky130_fd_pr__res_generic_po  w=4  l=40
XRZ2    miller_n      outn          sky130_fd_pr__res_generic_po  w=4  l=40

* ---------------------------------------------------------------------------
* Common-mode feedback
* ---------------------------------------------------------------------------
* 40 kohm per side, eight 5 kohm units
XRSP1   outp          sense_p1      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSP2   sense_p1      sense_p2      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSP3   sense_p2      sense_p3      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSP4   sense_p3      sense_p4      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSP5   sense_p4      sense_p5      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSP6   sense_p5      sense_p6      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSP7   sense_p6      sense_p7      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSP8   sense_p7      common_mid    vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSN1   outn          sense_n1      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSN2   sense_n1      sense_n2      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSN3   sense_n2      sense_n3      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSN4   sense_n3      sense_n4      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSN5   sense_n4      sense_n5      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSN6   sense_n5      sense_n6      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSN7   sense_n6      sense_n7      vss           sky130_fd_pr__res_high_po_0p69  l=9.5
XRSN8   sense_n7      common_mid    vss           sky130_fd_pr__res_high_po_0p69  l=9.5
* 0.5 pF across each sense resistor keeps the sense flat past 100 MHz
XCSP    outp          common_mid    sky130_fd_pr__cap_mim_m3_1   w=16  l=16
XCSN    outn          common_mid    sky130_fd_pr__cap_mim_m3_1   w=16  l=16

* two units, 48 uA
XM10    common_tail   bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=20  l=1  nf=1  ad=5.8  as=5.8  pd=40.58  ps=40.58
* input-pair density, so the tail sees the main tail's voltage
XM11    common_drive  common_mid    common_tail   vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=110  l=1  nf=2  ad=15.95  as=31.9  pd=110.58  ps=221.16
XM12    common_spill  reference     common_tail   vdd           sky130_fd_pr__pfet_01v8_lvt
+ w=110  l=1  nf=2  ad=15.95  as=31.9  pd=110.58  ps=221.16
* diode of the controlled loads, two fingers, short for a fast mirror
XM13    common_drive  common_drive  vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=4  l=1  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
* balances the pair's drains
XM14    common_spill  common_spill  vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=4  l=1  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16

* ---------------------------------------------------------------------------
* Start-up pull-down
* ---------------------------------------------------------------------------
* With the inputs near vdd the PMOS pair is off and the loads hold the
* outputs high. This detector compares the input common mode with the
* limit tap and pulls both outputs down until the inputs fall below it.
* It senses the inputs so it keeps pulling while the DC blocks discharge
* through Rf; sensing the outputs let it release early and oscillate.
* 40 kohm per side from the sums
XRDS1   sum_p         input_mid     vss           sky130_fd_pr__res_high_po_0p69  l=83.8
XRDS2   sum_n         input_mid     vss           sky130_fd_pr__res_high_po_0p69  l=83.8
* one NMOS unit, 24 uA
XM20    detect_tail   bias_detect   vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=5  l=2  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
* wide pair switches within 0.1 V
XM21    detect_mirror input_mid     detect_tail   vss           sky130_fd_pr__nfet_01v8_lvt
+ w=40  l=0.5  nf=2  ad=5.8  as=11.6  pd=40.58  ps=81.16
XM22    vdd           limit         detect_tail   vss           sky130_fd_pr__nfet_01v8_lvt
+ w=40  l=0.5  nf=2  ad=5.8  as=11.6  pd=40.58  ps=81.16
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
* 80 x, about 2 mA per side, beats the 1.3 mA output sources; one
* finger, since a static switch has no use for low gate resistance
XM27    outp          pulldown_gate vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=80  l=0.15  nf=1  ad=23.2  as=23.2  pd=160.58  ps=160.58
XM28    outn          pulldown_gate vss           vss           sky130_fd_pr__nfet_01v8_lvt
+ w=80  l=0.15  nf=1  ad=23.2  as=23.2  pd=160.58  ps=160.58

.ends tia
