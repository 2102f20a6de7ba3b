* ---------------------------------------------------------------------------
* quad.spice    passive double-balanced NMOS switching quad
* ---------------------------------------------------------------------------

.subckt quad rfp rfn lop lon bbp bbn vss

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------
* W 80 um gives Ron about 14 ohm at tt against Rin 100 ohm
* 16 fingers of 5 um keep gate resistance and drain area low
XMP1 bbp lop rfp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
XMP2 bbn lop rfn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
XMN1 bbn lon rfp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
XMN2 bbp lon rfn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22

* ---------------------------------------------------------------------------
* Baseband capacitor
* ---------------------------------------------------------------------------
* 2 x 5 pF differential shunts the 870 MHz sum current ahead of the TIA
* while leaving the IF band flat (pole about 280 MHz into 56 ohm)
XCB1 bbp bbn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCB2 bbn bbp sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Baseband straps 60 um of met2 at 0.1 fF/um per side
CWBP bbp vss 6f
CWBN bbn vss 6f

.ends quad
