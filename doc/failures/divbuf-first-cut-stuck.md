# divbuf: first cut did not divide (latch stuck, stack starved)

- Tried: master-slave CML ÷2 with the slave's data pair gated by mqb/mq (drain sqb/sq), 1 mA tails
  (4/0.5 unit x10), 6/0.15 clock pair, 4/0.15 data and hold pairs, 500 Ohm loads.
- Run: `CORNER=tt python3 benches/blocks/divbuf_check.py`, folder run folder divbuf-check-tt (not kept) (first run,
  since overwritten). Figure: divides = 0; mq, mqb, sq, sqb static (mq 1.79 V, sq 1.19 V); tail node 0.20 V;
  ib pin 0.94 V (the interface asks 0.5 to 0.9 V).
- Cause 1: the slave's gates were swapped, so sq = NOT mq and the loop had no net inversion: it latched
  instead of toggling. Cause 2: the kit's nfet is weaker than the first hand estimate (run folder divbuf-size (not kept):
  W=1 L=0.15 gives 33 uA at Vgs = 0.9 V, W=1 L=0.5 gives 11 uA at 0.85 V), so 1 mA through 6 um clock devices
  needed Vgs ~1 V and left the tail at 0.2 V (triode), and the 4/0.5 diode sat at 0.94 V.
- Fix: slave data pair gates mq (drain sqb) and mqb (drain sq); unit 10/0.5 (ib 0.81 V); tails 0.6 mA each
  (6 units), clock pair 12/0.15, data and hold 8/0.15, loads 800 Ohm. Next run: divides = 1,
  f_ph0 1.6001 GHz, tail node >= 0.32 V.
