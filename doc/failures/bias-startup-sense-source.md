# bias: start-up sense device could never release

- Tried: start-up sense nfet with its source on node x (the Q1 emitter) pulling node s down, and an nfet from
  pg to vss gated by s as the kick.
- Run: run folder bias-proto (not kept) (prototype deck p.sp, tt; the log was later overwritten by other prototype runs).
- Figure: ib_cp 2.9 uA instead of 6.25 uA after 3 us; s stayed at 0.65 V, pg pulled to 0.58 V, M2 in triode.
- Cause: s cannot fall below x (~0.6 V), so the kick nfet (threshold ~0.5 V) never turned off.
- Fix: sense with a pfet mirror unit (gate pg) against a weak nfet pull-down; the kick is a pfet from vdd into
  ng, on while s is low.
