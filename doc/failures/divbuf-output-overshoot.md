# divbuf: inverter outputs kicked above vdd (device stress at the fast corner)

- Tried: buffer chain inv2 p4/n2 into inv3 p10/n5 (then p3/n1.5 into p12/n5, then into p10/n4), all nfet_01v8.
- Run: `CORNER=fast python3 benches/blocks/divbuf_check.py`, folder run folder divbuf-check-fast (not kept)
  (overwritten by later runs). Figure: stress_v = 1.955, 1.952, 1.952 (limit 1.95 V across any two terminals);
  ph0 peaks at 1.95 V on a 1.89 V supply, at the start of each falling edge.
- Cause: when z (inv3's input) rises, inv3's gate-drain capacitance kicks ph0 up before the NMOS turns on; the
  kick is about R_p * Cgd * dz/dt, independent of inv3's width (both scale), so shrinking inv3 did nothing.
- First fix: slow z (inv2 p1.5/n0.75): stress 1.939 at fast, but the small slow buffers then failed the
  quadrature under mismatch (divbuf-quadrature-mismatch.md).
- Second cut (wide LVT-NMOS chain, inv2 p8/n4 into p16/n6): stress 1.956 at fast (run folder divbuf-v4-results (not kept)
  check-fast.out), z and ph0 both kicked. inv2 p6/n3: 1.951. inv2 p4/n2 (kept): 1.946 at fast, worst at inv2's
  output z (kicked by y through inv2's Cgd). Margin is 4 mV: extraction or a lighter load can eat it, so the quad
  and extracted runs must keep printing stress. The kick is generic to fast CMOS edges at ff, -40 C, 1.89 V.
- Since: with the differential buffers, the loop's wire loads and the larger fbclk tap, the quad bench reads
  stress_v 1.937 to 1.940 V at fast over five mismatch samples (doc/runs/quad-fast.txt), worst at inv3's output;
  inv2 p8/n4 read 1.947 V nominal (doc/runs/divbuf-attempts.txt, attempt 4c), so inv2 stays p4/n2.
