* ---------------------------------------------------------------------------
* lo_buffer.spice    inverter chain to complementary quad gate phases
* ---------------------------------------------------------------------------

.subckt lo_buffer lo lop lon vdd vss

* ---------------------------------------------------------------------------
* Input stage
* ---------------------------------------------------------------------------
* Small input keeps the 50 ohm clock source lightly loaded
XMIN_N in_b lo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN_P in_b lo vdd vdd sky130_fd_pr__pfet_01v8 w=5.625 l=0.15 nf=1
+ ad=1.6312 as=1.6312 pd=11.83 ps=11.83

* ---------------------------------------------------------------------------
* Positive phase, three inversions
* ---------------------------------------------------------------------------
* Taper of about three per stage, P/N 2.25 for equal edges
XMP1_N p1 in_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XMP1_P p1 in_b vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 nf=2
+ ad=1.6312 as=3.2625 pd=11.83 ps=23.66
XMP2_N p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74
XMP2_P p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=33.75 l=0.15 nf=6
+ ad=4.8937 as=6.525 pd=35.49 ps=47.32
* Edges under 120 ps into the quad's 0.4 pF at ss_cold
XMP3_N lop p2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
XMP3_P lop p2 vdd vdd sky130_fd_pr__pfet_01v8 w=112.5 l=0.15 nf=18
+ ad=16.3125 as=18.125 pd=117.72 ps=130.8

* ---------------------------------------------------------------------------
* Negative phase, pass gate and two inversions
* ---------------------------------------------------------------------------
* Always-on pass gate stands for the first inverter of the other phase;
* its wide PMOS speeds the rising edge, which lags at ss_cold
XMTG_N n1 vdd in_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XMTG_P n1 vss in_b vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4
+ ad=4.35 as=6.525 pd=31.16 ps=46.74
XMN2_N n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74
XMN2_P n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=33.75 l=0.15 nf=6
+ ad=4.8937 as=6.525 pd=35.49 ps=47.32
XMN3_N lon n2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
XMN3_P lon n2 vdd vdd sky130_fd_pr__pfet_01v8 w=112.5 l=0.15 nf=18
+ ad=16.3125 as=18.125 pd=117.72 ps=130.8

* ---------------------------------------------------------------------------
* Phase alignment
* ---------------------------------------------------------------------------
* Cross-coupled pair at a third of the drivers pulls the phases into step
XMXA_N n2 p2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XMXA_P n2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 nf=2
+ ad=1.6312 as=3.2625 pd=11.83 ps=23.66
XMXB_N p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XMXB_P p2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 nf=2
+ ad=1.6312 as=3.2625 pd=11.83 ps=23.66

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Phase routes 100 um of met2 at 0.1 fF/um, plus via stacks
CWLOP lop vss 12f
CWLON lon vss 12f

.ends lo_buffer
