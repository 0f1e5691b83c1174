# bias: pfet_01v8 mirror left no headroom

- Tried: core and output mirror in pfet_01v8, W=4 L=2.
- Run: run folder bias-proto (not kept) (device sweep dev.sp, tt; log overwritten by later device sweeps).
- Figure: pfet_01v8 W=4 L=2 gives 2.6 uA at V_SG = 1.2 V (|Vth| about 0.95 V at this length); with x at
  0.6 to 0.8 V the nfet M2 was left with V_DS of 0.03 V.
- Cause: the standard pfet's threshold at long L; x + V_DS(M2) + V_SG(pfet) does not fit in 1.71 V.
- Fix: pfet_01v8_lvt (V_SG ~0.66 V at the unit current, W=8 L=4) and nfet_01v8_lvt for M1/M2/M8.
