# cp: dummy buffer too weak for a one-sided pulse (review L-6)

- Seen: the unity-gain buffer that holds the dummy node at vtune (two complementary 5-transistor OTAs, tails
  12.5 and about 14 uA, outputs joined on the dummy) sources or sinks only about 25 uA, against a pump current of
  113 uA at code 18 (194 uA at code 31). With UP alone steered into vtune the whole DN current is drawn from the
  dummy, with DN alone the whole UP current is pushed into it, and the dummy rails (1.76 V in the DN-only state
  at tt, cp-servo-on-dummy.md). The steering switches' source nodes then sit far from vtune and carry charge into
  vtune at the next hand-over; matching recovers only after the dummy returns (cp-slow-tracking.md).
- Tried first (a design-aid netlist, not kept, no run record): the same single-stage buffer with code-weighted
  tails of 1.25 x I_cp, its pairs and loads scaled up with the current. It no longer rails, but a unity-gain
  5-transistor OTA that delivers most of its tail needs a large input difference, and the wider input pair it
  needs on vtune adds a capacitance comparable to the filter's own C2 at 100 MHz, so it was dropped.
- Fix (xschem/cp.sch): a two-stage buffer. The first cut's complementary OTAs are the first stage, with the
  feedback input (the dummy) on the diode side and vtune on the other, into one high-impedance node bo (the PMOS
  pair's signal current folded up to bo through MBB6 to MBB9, since bo at about 1.2 V leaves that pair no
  headroom at vtune = 0.4 V). The output stage is a low-Vt PMOS (MBO, W/L 96) from vdd into the dummy against a
  code-weighted NMOS sink of 1.25 x I_cp (5 source units a code step, MK0 to MK4), Miller capacitor 1.8 pF from
  the dummy to bo. The sink is larger than the pump current at every code, and the PMOS sources several times it,
  so the buffer holds the dummy with the whole of either current steered into or out of it.
- Figures (pump bench, the dummy's move from its idle level with UP alone or DN alone, DC; row dummy_held,
  limit 10 mV): see dum_dc_mv in doc/runs/pump-tt.txt, pump-slow.txt, pump-fast.txt (about 1 to 2 mV). The
  block bench's DN-alone state reads the dummy 6.9 / -2.8 / -7.6 mV from vtune at 0.4 / 0.9 / 1.4 V at tt, the
  buffer's designed offset (pump-static-phase.md), where the first cut railed (vdum_minus_vt_mv,
  doc/runs/cp-tt.txt). The pump's capacitance on vtune stays at about 0.1 pF at 1 MHz (cp_check c_vtune_cp_ff,
  doc/runs/cp-tt.txt).
- Cost: the output stage's sink, 1.25 x I_cp (about 140 uA at code 18): the pump's static supply current is
  372 uA at code 18 (cp_check idd_ua, power_uw_static 669 uW, doc/runs/cp-tt.txt), over the architecture's
  0.6 mW allocation for pfd + cp (the pfd adds 86 uW, doc/runs/pfd-tt.txt).
- Not fixed by this: a fast, large vtune step. The first stage slews into the Miller capacitor, and the replica
  servo's mid node into its 1 pF; see cp-slow-tracking.md for the step figures.
- Side effect found and handled: the first cut's buffer offsets (cp-pulse-charge.md: +5.7 / -1.7 / -10 mV at
  0.4 / 0.9 / 1.4 V) had been cancelling the steering switches' charge error; with the new buffer's offset near
  0 the static phase error read +13.0 / -3.4 / -7.0 ps at tt (doc/runs/pump-tt-attempt1.txt). See
  pump-static-phase.md.
