# model bench: divbuf's latency read a whole tank period off

- Tried (1): divbuf + div16 driven by a differential sine starting at a known rising zero crossing; divbuf's
  delay taken as the steady offset of fbclk's rising edges from the tank's crossings (known only modulo the
  312 ps tank period) plus the whole periods given by the first fbclk transition after the sine starts.
  Run: two development runs of benches/measure.py's dividers() at tt (3.178 and 3.201 GHz, not kept).
  Figure: 319 ps in one and 919 ps in the other for the same circuit.
- Cause: from rest (no clock) the CML divide-by-2 sits near its balanced point; its first clock cycles need
  not move fbclk through vdd/2, so the first transition can come one or more tank periods late.
- Tried (2): the sine held at its positive peak for 1.2 ns after steady running (a CML latch pair keeps its
  state on a static clock), latency read from the first fbclk transition after it resumes. Figure: after the
  pause fbclk gave a 180 ps pulse and the offset of the steady edges spread by 100 ps: the clock pair is
  AC-coupled (150 fF, about 30 kOhm), so a static input drifts, and divbuf's offset was still settling 20 ns
  after the start (24 ps to -17 ps over 20 ns).
- Fix: the offset is read only after 18 ns (settled within 0.3 ps an edge), and the whole periods come from the
  same offset with the sine at f0/2 in the same transient (period 625 ps, longer than any latency here):
  k = round((d_half - d0) / T). Development reruns at tt: 295.2 ps at 3.178 and at 3.201 GHz, the f0/2 offsets
  284 and 288 ps. The bench at tt under signoff: divbuf 295.6 ps, div16 240.3 ps (doc/runs/model-bench-tt.txt).
- Status: closed. The model only needs the delay for the loop's extra phase lag (0.5 ns against the
  detector's 5 ns sampling delay).
