* ---------------------------------------------------------------------------
* dither_dac.spice    8-bit differential R-2R dither DAC with drivers
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Leg driver
* ---------------------------------------------------------------------------
.subckt dither_dac_driver in out vdd vss
* Ron 11.8 ohm at tt, 0.12% of 2R, trimmed out of the leg
XMN    out         in          vss   vss  sky130_fd_pr__nfet_01v8  w=64    l=0.15  nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9
* 272 um matches the NMOS Ron at tt within 0.1 ohm
XMP    out         in          vdd   vdd  sky130_fd_pr__pfet_01v8  w=272   l=0.15  nf=32
+ ad=39.44 as=41.905 pd=281.28 ps=298.86
.ends dither_dac_driver

* ---------------------------------------------------------------------------
* Bit buffer
* ---------------------------------------------------------------------------
.subckt dither_dac_bit data leg_true leg_inverse vdd vss
* Input near 20 fF on the logic
XMN1   inverted    data        vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1   inverted    data        vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=0.15  nf=2
+ ad=1.305 as=2.61 pd=9.58 ps=19.16
* Fanout about eight into one leg driver of 0.55 pF
XMN2   restored    inverted    vss   vss  sky130_fd_pr__nfet_01v8  w=16    l=0.15  nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP2   restored    inverted    vdd   vdd  sky130_fd_pr__pfet_01v8  w=36    l=0.15  nf=8
+ ad=5.22 as=6.525 pd=38.32 ps=47.9
* Same size as the stage before for similar edges
XMN3   reinverted  restored    vss   vss  sky130_fd_pr__nfet_01v8  w=16    l=0.15  nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP3   reinverted  restored    vdd   vdd  sky130_fd_pr__pfet_01v8  w=36    l=0.15  nf=8
+ ad=5.22 as=6.525 pd=38.32 ps=47.9
* Leg drivers
XTRUE     reinverted  leg_true     vdd vss  dither_dac_driver
XINVERSE  restored    leg_inverse  vdd vss  dither_dac_driver
.ends dither_dac_bit

* ---------------------------------------------------------------------------
* 2R leg
* ---------------------------------------------------------------------------
.subckt dither_dac_leg node drive vss
* Unit R 5.12 kohm, 513 um2 for 0.096% sigma
* Kept this small, since larger units add poly capacitance that costs
* the settling margin at ss_cold
XRA       node         middle       vss  sky130_fd_pr__res_high_po_5p73  l=89.16
* Shortened 0.21 um to take up the driver Ron
XRB       middle       drive        vss  sky130_fd_pr__res_high_po_5p73  l=88.95
.ends dither_dac_leg

* ---------------------------------------------------------------------------
* DAC
* ---------------------------------------------------------------------------
.subckt dither_dac d7 d6 d5 d4 d3 d2 d1 d0 outp outn vdd vss

* Bit drivers
XBIT0     d0   drive_p0     drive_n0     vdd vss  dither_dac_bit
XBIT1     d1   drive_p1     drive_n1     vdd vss  dither_dac_bit
XBIT2     d2   drive_p2     drive_n2     vdd vss  dither_dac_bit
XBIT3     d3   drive_p3     drive_n3     vdd vss  dither_dac_bit
XBIT4     d4   drive_p4     drive_n4     vdd vss  dither_dac_bit
XBIT5     d5   drive_p5     drive_n5     vdd vss  dither_dac_bit
XBIT6     d6   drive_p6     drive_n6     vdd vss  dither_dac_bit
XBIT7     d7   drive_p7     drive_n7     vdd vss  dither_dac_bit
* Held low so the end legs see the same Ron as the bit legs
XENDP     vdd  drive_p_end  vdd vss  dither_dac_driver
XENDN     vdd  drive_n_end  vdd vss  dither_dac_driver

* ---------------------------------------------------------------------------
* True ladder
* ---------------------------------------------------------------------------
* End leg and bit legs
XLEGP_END  ladder_p0  drive_p_end  vss  dither_dac_leg
XLEGP0     ladder_p0  drive_p0     vss  dither_dac_leg
XLEGP1     ladder_p1  drive_p1     vss  dither_dac_leg
XLEGP2     ladder_p2  drive_p2     vss  dither_dac_leg
XLEGP3     ladder_p3  drive_p3     vss  dither_dac_leg
XLEGP4     ladder_p4  drive_p4     vss  dither_dac_leg
XLEGP5     ladder_p5  drive_p5     vss  dither_dac_leg
XLEGP6     ladder_p6  drive_p6     vss  dither_dac_leg
XLEGP7     outp       drive_p7     vss  dither_dac_leg
* Series R, one unit each
XRP0      ladder_p0    ladder_p1    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRP1      ladder_p1    ladder_p2    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRP2      ladder_p2    ladder_p3    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRP3      ladder_p3    ladder_p4    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRP4      ladder_p4    ladder_p5    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRP5      ladder_p5    ladder_p6    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRP6      ladder_p6    outp         vss  sky130_fd_pr__res_high_po_5p73  l=89.16

* ---------------------------------------------------------------------------
* Complement ladder
* ---------------------------------------------------------------------------
* End leg and bit legs
XLEGN_END  ladder_n0  drive_n_end  vss  dither_dac_leg
XLEGN0     ladder_n0  drive_n0     vss  dither_dac_leg
XLEGN1     ladder_n1  drive_n1     vss  dither_dac_leg
XLEGN2     ladder_n2  drive_n2     vss  dither_dac_leg
XLEGN3     ladder_n3  drive_n3     vss  dither_dac_leg
XLEGN4     ladder_n4  drive_n4     vss  dither_dac_leg
XLEGN5     ladder_n5  drive_n5     vss  dither_dac_leg
XLEGN6     ladder_n6  drive_n6     vss  dither_dac_leg
XLEGN7     outn       drive_n7     vss  dither_dac_leg
* Series R, one unit each
XRN0      ladder_n0    ladder_n1    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRN1      ladder_n1    ladder_n2    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRN2      ladder_n2    ladder_n3    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRN3      ladder_n3    ladder_n4    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRN4      ladder_n4    ladder_n5    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRN5      ladder_n5    ladder_n6    vss  sky130_fd_pr__res_high_po_5p73  l=89.16
XRN6      ladder_n6    outn         vss  sky130_fd_pr__res_high_po_5p73  l=89.16

* ---------------------------------------------------------------------------
* Output network
* ---------------------------------------------------------------------------
* 8.05 kohm down sets the full scale with the ladder's R
* Drawn narrow, since its 0.16% mismatch moves the offset only 0.04 LSB
* and the smaller area saves 0.2 ns of settling
XRDOWNP   outp         vss          vss  sky130_fd_pr__res_high_po_2p85  l=69.41
XRDOWNN   outn         vss          vss  sky130_fd_pr__res_high_po_2p85  l=69.41
* 72 kohm up lifts the common mode to vdd/3, four 18 kohm pieces
* Narrow, mismatch moves the offset under 0.01 LSB
XRUPP1    vdd          up_p1        vss  sky130_fd_pr__res_high_po_1p41  l=76.95
XRUPP2    up_p1        up_p2        vss  sky130_fd_pr__res_high_po_1p41  l=76.95
XRUPP3    up_p2        up_p3        vss  sky130_fd_pr__res_high_po_1p41  l=76.95
XRUPP4    up_p3        outp         vss  sky130_fd_pr__res_high_po_1p41  l=76.95
XRUPN1    vdd          up_n1        vss  sky130_fd_pr__res_high_po_1p41  l=76.95
XRUPN2    up_n1        up_n2        vss  sky130_fd_pr__res_high_po_1p41  l=76.95
XRUPN3    up_n2        up_n3        vss  sky130_fd_pr__res_high_po_1p41  l=76.95
XRUPN4    up_n3        outn         vss  sky130_fd_pr__res_high_po_1p41  l=76.95

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Ladder nodes, 100 um of met1 at 0.1 fF/um
CWLP0   ladder_p0  vss  10f
CWLP1   ladder_p1  vss  10f
CWLP2   ladder_p2  vss  10f
CWLP3   ladder_p3  vss  10f
CWLP4   ladder_p4  vss  10f
CWLP5   ladder_p5  vss  10f
CWLP6   ladder_p6  vss  10f
CWLN0   ladder_n0  vss  10f
CWLN1   ladder_n1  vss  10f
CWLN2   ladder_n2  vss  10f
CWLN3   ladder_n3  vss  10f
CWLN4   ladder_n4  vss  10f
CWLN5   ladder_n5  vss  10f
CWLN6   ladder_n6  vss  10f
* Driver to leg, 50 um of met1 at 0.1 fF/um
CWDP0   drive_p0   vss  5f
CWDP1   drive_p1   vss  5f
CWDP2   drive_p2   vss  5f
CWDP3   drive_p3   vss  5f
CWDP4   drive_p4   vss  5f
CWDP5   drive_p5   vss  5f
CWDP6   drive_p6   vss  5f
CWDP7   drive_p7   vss  5f
CWDN0   drive_n0   vss  5f
CWDN1   drive_n1   vss  5f
CWDN2   drive_n2   vss  5f
CWDN3   drive_n3   vss  5f
CWDN4   drive_n4   vss  5f
CWDN5   drive_n5   vss  5f
CWDN6   drive_n6   vss  5f
CWDN7   drive_n7   vss  5f
* Outputs, 200 um of met2 to the comparator at 0.1 fF/um
CWOP    outp       vss  20f
CWON    outn       vss  20f

.ends dither_dac
