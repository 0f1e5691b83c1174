# cp: window comparators sensed the dummy node, not vtune (review L-6)

- Seen: vt_hi and vt_lo compared the dummy node with the ladder, to keep their gates off vtune. The dummy equals
  vtune only while the buffer can carry the pump's imbalance; with the first cut's buffer it railed during a
  one-sided pulse (cp-dummy-buffer-drive.md), so the comparators flagged during pull-in with vtune mid-window.
- Fix (xschem/cp.sch): the comparators' inputs (MH2, ML1; W=2, L=0.5, a few fF) on vtune itself.
- Shown: the pump bench holds vtune at 0.4 V, vdd/2 and vdd - 0.4 V and reads vt_hi and vt_lo through the
  transient and in the two one-sided DC states: at vdd/2 both stay low, at 0.4 V vt_lo is high, at vdd - 0.4 V
  vt_hi is high (window_flags_ok = 1 at tt, slow and fast: doc/runs/pump-tt.txt, pump-slow.txt, pump-fast.txt,
  row window_on_vtune). Trip points on a DC sweep of vtune: 1.297 V and 0.499 V at tt (cp_check vt_hi_trip_v,
  vt_lo_trip_v, doc/runs/cp-tt.txt).
