# ---------------------------------------------------------------------------
# global_route_clocks.tcl    constraints read again after global routing
# ---------------------------------------------------------------------------

# Read the constraints again before the flow writes 5_1_grt.sdc, since its
# reference-clock report redefines each clock by its period alone and so
# drops the 10 ns high phase from every later SDC.
read_sdc $::env(BHAVI_SDC_FILE)
set_propagated_clock [all_clocks]
