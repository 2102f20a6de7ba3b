* comparator_garbled.spice    a device line that lost its nodes
.subckt core rfp rfn lop lon dp dn clk ifp ifn bit vdd vss
X1 ifp xcomparator_tap_inp vss sky130_fd_pr__res_high_po_1p41 l=50
X5 sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
.ends core
