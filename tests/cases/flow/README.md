Test inputs of flow/flow_figures.py (tests/test_flow_figures.py), typed in the
form of the flow's reports, with figures chosen for the tests:
- timing_*.rpt: the ends of flow/sta_corner.tcl's reports (the heltra_* lines
  after a shortened OpenSTA path report);
- route_*.log: lines of the detailed-route step's log (ORFS 5_2_route.log);
- drc_*.lyrdb: KLayout report databases (two markers, none, a cut-off file).
