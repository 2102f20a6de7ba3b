* comparator_core.spice    flat core for the comparator cut tests
.subckt core rfp rfn lop lon dp dn clk ifp ifn bit vdd vss
X1 ifp xcomparator_tap_inp vss sky130_fd_pr__res_high_po_1p41 l=50
X2 ifn xcomparator_tap_inn vss sky130_fd_pr__res_high_po_1p41 l=50
X3 dp xcomparator_tap_dp vss sky130_fd_pr__res_high_po_1p41 l=40
X4 dn xcomparator_tap_dn vss sky130_fd_pr__res_high_po_1p41 l=40
X5 xcomparator_drain_inp xcomparator_tap_inp xcomparator_tail vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X6 xcomparator_drain_inn xcomparator_tap_inn xcomparator_tail vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X7 xcomparator_tail xcomparator_tap_dp xcomparator_drain_inp vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X8 xcomparator_drain_inn xcomparator_tap_dn xcomparator_tail vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X9 xcomparator_tail clk vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X10 bit xcomparator_drain_inn vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X11 bit clk vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X12 ifp xtia_sum_n vss sky130_fd_pr__res_high_po_2p85 l=9.27
X13 ifp xtia_first_p vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.26 pd=22.79 as=6.52 ps=45.58 w=22.5 l=0.3
X14 bbp bbn sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X15 rfp lop bbp vss sky130_fd_pr__nfet_01v8_lvt ad=3.1 pd=20.62 as=1.65 ps=10.33 w=10 l=0.15
Cw0 ifp vss 8.5e-14
Cw1 ifp xcomparator_tap_inp 1.5e-16
Cw2 xcomparator_drain_inp xtia_sum_p 2e-17
Cw3 dp xtia_bias_p 3e-17
Cw4 bit vss 1.7e-14
Cw5 dp dn 1e-17
Cw6 bbn bbp 4.6e-13
.ends core
