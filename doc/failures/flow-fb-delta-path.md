# flow: the Gray decode ahead of the window count

**Seen.** With ABC's adders (`flow-adder-map.md`) the flow closed at a worst setup slack of -0.87 ns at the slow
corner, from `fb_cur[3]` to `state[3]`: the Gray decode of two fb samples and their difference (2.3 ns), then the
saturating window count, the comparisons against the window targets and the sequencer's next state. Timing repair
after global routing stopped at -0.03 ns with 36 endpoints short.

**Cause.** `fb_delta` and `tog_flip` were combinational on `fb_cur` and `fb_prev`, so every window decision
paid for the decode in the same cycle as the count.

**Fix.** `fb_delta` and `tog_flip` are now registered from `fb_sync` and `fb_cur`, the values that the decode of
`fb_cur` and `fb_prev` gives one cycle later, so they hold exactly the same value in every cycle and `fb_prev` is
gone (both reset to zero, as before). The rtl bench then ran 49 tests with 0 failures and caught all 16 mutations,
and every lock time it printed equals its record before the change to the nanosecond (`doc/runs/rtl-kcal.txt`;
the new run is `doc/runs/rtl-fb-delta.txt`). The planted fault `tests/faults/rtl_fb_sample_edge.patch` has its
last context line changed to the new declaration and still applies. The flow then closed at +0.39 ns, and at
+0.440 ns in the recorded bench run (`doc/runs/flow.txt`).
