* small_core.spice    two-level netlist for the splicing tests
.subckt amp inp outp vdd vss
XRF outp sum vss sky130_fd_pr__res_high_po_0p69 l=10
XCF sum outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XM1 first sum tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XM2 first mid tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XM3 first mid other vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XM4 tail mid first vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XRIN inp sum sky130_fd_pr__res_generic_po w=5 l=10
.ends amp
.subckt core a b vdd vss
XAMP a b vdd vss amp
C1 b xamp_sum 1f
.ends core
