# Run records

Each file here is the printed output of one run, with its command on the first line and paths relative to the
project (`<folder>` or `<run>` stands for a run folder, which is not kept).

The current figures are those of the last whole sign-off in CI, in `signoff/` (the loop) and `signoff-divbuf/`
(the drawn divider), with CI's own log in `ci-COMMIT-signoff.txt` of the same commit. The README's and the
datasheet's tables are generated from those two folders (doc/make_results.py).

Every other file is history. It records one step of the design on the tree of the commit that added it, and the
failure notes and the review table cite it for what it showed then. Note that a later change to a block is not
reflected in an older record of the same name: the records `*-before-tracking.txt`, for example, are the
oscillator before its tracking taps, and `lock-*-tracking.txt` the lock bench before the pump's folded servo.
