# divbuf layout: n-diffusion too far from a p-tap (LU.2)

`signoff run signoff/divbuf.toml --only drc,lvs` on the first drawing that matched
(`doc/runs/divbuf-layout-first-checks.txt`): Magic's LU.2 at (40.08, 93.5) and (40.52, 93.5), the replica's
MRC above the clock couplings, more than 15 um from any p-tap (the guard rings are around the latches and the
buffers, not the bias replica). Fix: a p-tap strip beside MRC.
