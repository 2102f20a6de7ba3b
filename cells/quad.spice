* ---------------------------------------------------------------------------
* quad.spice    passive double-balanced NMOS switching quad
* ---------------------------------------------------------------------------

.subckt quad rfp rfn lop lon bbp bbn vss

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------
* W 80 um gives Ron about 14 ohm at tt against Rin 100 ohm. Eight 10 um
* fingers halve the extracted device count; each finger's gate is fed from
* one end, and its far end sees a 51 ps edge at ss_cold for 43 ps at the
* pad (124 ps with four 20 um fingers)
XMP1 bbp lop rfp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
XMN1 bbn lon rfp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
XMN2 bbp lon rfn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
XMP2 bbn lop rfn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9

* ---------------------------------------------------------------------------
* Baseband capacitor
* ---------------------------------------------------------------------------
* 10 pF differential shunts the 870 MHz sum current ahead of the TIA while
* leaving the IF band flat (pole about 280 MHz into 56 ohm). Each 5 pF half
* is four 25 um units, inside the kit's 30 um limit, and the halves face
* opposite ways so that both nets carry the same bottom-plate load
XCB1 bbp bbn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB2 bbp bbn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB3 bbp bbn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB4 bbp bbn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB5 bbn bbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB6 bbn bbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB7 bbn bbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB8 bbn bbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends quad
