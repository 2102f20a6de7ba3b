* fingers.spice    extracted fingers for the finger merge
.subckt pair a b c vdd
X0 a b c vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=10 as=1 ps=5 w=4 l=1
X1 c b a vdd sky130_fd_pr__pfet_01v8_lvt ad=3 pd=12 as=4 ps=14 w=4 l=1
X2 a b c vdd sky130_fd_pr__pfet_01v8_lvt ad=1k pd=1 as=1 ps=1 w=4 l=2
X3 a b c vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=1 mult=2
X4 a c b vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=1
C0 a c 1f
.ends pair
