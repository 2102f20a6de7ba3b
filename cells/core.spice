* ---------------------------------------------------------------------------
* core.spice    quad, TIA and comparator drawn as one cell
* ---------------------------------------------------------------------------

.include quad.spice
.include tia.spice
.include comparator.spice

.subckt core rfp rfn lop lon dp dn clk ifp ifn bit vdd vss

* ---------------------------------------------------------------------------
* Signal path
* ---------------------------------------------------------------------------
XQUAD       rfp rfn lop lon bbp bbn vss            quad
XTIA        bbp bbn ifp ifn vdd vss                tia
XCOMPARATOR ifp ifn dp dn clk bit vdd vss          comparator

.ends core
