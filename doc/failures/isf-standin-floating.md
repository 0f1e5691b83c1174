# The isf stand-in left divbuf's input nodes floating

## Cause
The stand-in for divbuf's input in the isf bench and the model bench (150 fF in series with 30 fF on each tank
net) gave the middle nodes dvp and dvn no DC path. ngspice reported a singular matrix at dvp, gmin and source
stepping failed, and the transient started from "Transient op". In that state the fallback's tail gate sat
above its diode node, and the fallback tank ran at about half its swing (0.296 V differential peak at tt) or
died (slow), so isf_dc_mirror, isf_peak_mirror and fallback_rj were taken from a starved tank or not at all.

## Fix
- The stand-in carries divbuf's own input bias resistor (res_high_po 0.35 x 32) from dvp and dvn to ground.
- benches/spicelib.py run() fails a run whose log shows a singular matrix, gmin and source stepping both
  failed, or a transient op; tests/benches/test_operating_point.py checks it on a deck with a floating node.

## Figures
| Corner | Fallback swing before (V) | after (V) | isf_dc_mirror before | after | isf_peak_mirror after |
|---|---|---|---|---|---|
| tt | 0.296 | 0.624 | -0.0237 | -0.0213 | 1.060 |
| slow | tank dead, not measured | 0.543 | not measured | -0.0135 | 1.050 |
| fast | 0.514 | 0.841 | -0.0189 | -0.0170 | 1.023 |

Before: doc/runs/signoff/isf-*.txt. After: doc/runs/isf-tt-standin.txt, isf-slow-standin.txt, isf-fast-standin.txt.
fallback_rj reads 0.555 ps at slow 27 C and 0.403 ps at fast -40 C (doc/runs/model-slow-slow27-standin.txt,
model-fast-fastm40-standin.txt). The self-biased figures at the same decks: isf_dc_self -0.170 / -0.056 /
-0.128 at tt / slow / fast, larger in magnitude than the fallback's at every corner (the self-bias's fast
amplitude loop; its redesign is not built).

CI's run of commit 76233d9 (doc/runs/ci-76233d9-signoff.txt) measured fallback_rj at all nine points: 0.535 /
0.555 / 0.543 ps at slow -40 / 27 / 125 C, 0.469 to 0.470 ps at tt and 0.403 to 0.414 ps at fast, so the pending
row on the fallback at slow was removed.
