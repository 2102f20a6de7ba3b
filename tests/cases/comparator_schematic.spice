* comparator_schematic.spice    hierarchical core for the comparator cut tests
.subckt comparator inp inn dp dn clk bit vdd vss
XRIP inp tap_inp vss sky130_fd_pr__res_high_po_1p41 l=50
XRIN inn tap_inn vss sky130_fd_pr__res_high_po_1p41 l=50
XRDP dp tap_dp vss sky130_fd_pr__res_high_po_1p41 l=40
XRDN dn tap_dn vss sky130_fd_pr__res_high_po_1p41 l=40
XMIP drain_inp tap_inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN drain_inn tap_inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO bit drain_inn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator
.subckt tia bbp bbn ifp ifn vdd vss
XRFP ifp bbn vss sky130_fd_pr__res_high_po_2p85 l=9.27
XRFN ifn bbp vss sky130_fd_pr__res_high_po_2p85 l=9.27
.ends tia
.subckt core rfp rfn lop lon dp dn clk ifp ifn bit vdd vss
XTIA        rfp rfn ifp ifn vdd vss          tia
XCOMPARATOR ifp ifn dp dn clk bit vdd vss    comparator
.ends core
