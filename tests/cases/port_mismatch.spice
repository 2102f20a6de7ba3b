* port_mismatch.spice    a call with one node too few
.subckt amp inp outp vdd vss
XRF outp inp vss sky130_fd_pr__res_high_po_1p41 l=10
.ends amp
.subckt core a b vdd vss
XAMP a b vdd amp
.ends core
