<!-- signoff run signoff/kul-strobe-pll.toml (its spec/table.md) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Range: low end of the span the bands cover without a gap, self-biased | at most 3.12 | 3.103 | GHz | fast | 2.7607 | 3.103 | met on the schematic |
| Range: high end of the span the bands cover without a gap, self-biased | at least 3.28 | 3.3651 | GHz | slow | 3.3651 | 3.7668 | met on the schematic |
| Range: least overlap of adjacent bands, as a share of the smaller band's span | at least 30 | 35.051 | % | slow | 35.051 | 65.175 | met on the schematic |
| Reference spur at 100 MHz offset, slow corner, extracted | at most -42 | -74.2 | dBc | slow | -74.2 | -74.2 | met on the schematic |
| Deterministic jitter, peak-to-peak TIE of the 1.6 GHz output, ten cycles in lock, noiseless | at most 5 | 59.363 | ps | slow | 7.181 | 59.363 | missed on the schematic |
| Random jitter, rms, 10 kHz to 50 MHz at the 1.6 GHz output, from .noise and the ISF | at most 2 | 0.59208 | ps | slow temp=-40 | 0.41535 | 0.59208 | met on the schematic |
| Static phase error, untrimmed, mean and 3 sigma under mismatch | at least -50, at most 50 | 28.188 | ps | tt, 3sigma of 30 samples | -17.427 | 28.188 | met on the schematic |
| Loop dynamics: closed-loop -3 dB bandwidth, lower bound | at least 2 | 1.8237 | MHz | fast temp=125 | 1.8237 | 3.5979 | missed on the schematic |
| Loop dynamics: closed-loop -3 dB bandwidth, upper bound | at most 3.5 | 3.5979 | MHz | tt temp=-40 | 1.8237 | 3.5979 | missed on the schematic |
| Loop dynamics: closed-loop jitter-transfer peaking | at most 1.5 | 0.94442 | dB | fast temp=125 | 0.60178 | 0.94442 | met on the schematic |
| Quadrature spacing: worst deviation of the four phase spacings from 90 degrees, under mismatch, extracted | at most 5 | 3.5026 | deg | tt, 3sigma of 30 samples | -0.20117 | 3.5026 | met on the schematic |
| Power of the analog loop in lock, outputs loaded, typical corner | at most 19 | 12.741 | mW | tt | 12.741 | 12.741 | met on the schematic |
| Power of the routed logic at 100 MHz, typical corner | at most 1 |  | mW |  |  |  | not measured |
| Agreement of model and transistors on a reference phase-step response | at most 20 |  | % |  |  |  | not measured |
| Lock held on transistors: largest reference-to-feedback edge offset over ten cycles, typical corner | at most 200 | 29.71 | ps | tt | 29.71 | 29.71 | met on the schematic |
| Lock held on transistors at every corner: largest reference-to-feedback edge offset over ten cycles | at most 200 | 51.19 | ps | slow | 26.16 | 51.19 | met on the schematic |
| Logic: failing cocotb cases against the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic flow: worst setup slack at 100 MHz | at least 0 |  | ns |  |  |  | not measured |
| Logic flow: worst hold slack | at least 0 |  | ns |  |  |  | not measured |
| Logic flow: DRC violations in the routed block | at most 0 |  |  |  |  |  | not measured |
| Logic flow: LVS mismatches of the routed block | at most 0 |  |  |  |  |  | not measured |
| Device stress: largest steady-state voltage across any two terminals, bulk included, of any 1.8 V device in the oscillator | at most 1.95 | 1.9153 | V | fast | 1.8381 | 1.9153 | met on the schematic |
| Cold start to lock, the model driving the RTL | at most 40 | 37.05 | us | tt temp=125 | 35.24 | 37.05 | met on the schematic (stretch) |
| Self-biased swing, differential peak, within -10% of 0.70 V | at least 0.63 | 0.60234 | V | fast | 0.60234 | 0.92534 | missed on the schematic (stretch) |
| Self-biased swing, differential peak, within +10% of 0.70 V | at most 0.77 | 0.92534 | V | slow | 0.60234 | 0.92534 | missed on the schematic (stretch) |
| Fallback (mirror) mode: low end of the covered span | at most 3.12 | 3.1051 | GHz | fast | 2.759 | 3.1051 | met on the schematic (stretch) |
| Fallback (mirror) mode: high end of the covered span | at least 3.28 | 3.3654 | GHz | slow | 3.3654 | 3.767 | met on the schematic (stretch) |
| Fallback (mirror) mode: random jitter, rms, 10 kHz to 50 MHz | at most 2 | 1.927 | ps | fast temp=125 | 0.50375 | 1.927 | met on the schematic (stretch) |
| ISF DC content at the tank, self-biased | no limit |  |  |  |  |  | not measured (stretch) |
| ISF DC content at the tank, mirror tail | no limit |  |  |  |  |  | not measured (stretch) |
| ISF peak at the tank, self-biased | no limit |  |  |  |  |  | not measured (stretch) |
| ISF peak at the tank, mirror tail | no limit |  |  |  |  |  | not measured (stretch) |
| The loop acts: in the transistor loop, a known 40 ps phase error (fb late) gives a net pump charge into vtune of at least half the hand-over's charge slope x 40 ps, and the transistor detector and pump's charge rises with fb's lateness (1 = both) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Transistor loop: fb rising edges in the ten measured reference cycles (one a cycle) | at least 10, at most 10 | 10 |  | tt | 10 | 10 | met on the schematic |
| Transistor loop: measured cycles without exactly one fb edge, or without 16 ph0 cycles (32 tank cycles) between fb edges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Settling run (transistor pfd, cp, lpf; behavioural oscillator and dividers fitted to the corner) settles from the preset voltages and a 1 ns phase error: the offset moves under 1 ps over each of two ten-cycle spans (0.1 ps a cycle), within 500 reference cycles | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Settling run: time from the loop's closing (vtune at vdd/2, fb 1 ns late) until the fb - ref offset stays within 10 ps of its settled value | at most 3 | 2.72 | us | tt | 1.18 | 2.72 | met on the schematic |
| Duty cycle of each of the four phases in the transistor loop, lowest, over the ten measured cycles (the DDR4 clock's 48 to 52 %) | at least 48 | 48.985 | % | fast | 48.985 | 50.888 | met on the schematic |
| Duty cycle of each of the four phases in the transistor loop, highest, over the ten measured cycles (the DDR4 clock's 48 to 52 %) | at most 52 | 50.898 | % | slow | 48.986 | 50.898 | met on the schematic |
| Quadrature in the transistor loop: worst \|spacing - 90 deg\| between successive phases' rising edges over the ten measured cycles (the quadrature row's 5 deg, nominal devices) | at most 5 | 0.35 | deg | slow | 0.06 | 0.35 | met on the schematic |
| Transistor loop: worst \|mean period - 625 ps\| of the four phases over the ten measured cycles | at most 1 | 0.379 | ps | slow | 0.009 | 0.379 | met on the schematic |
| Second review, case 3: the band chosen at this corner (f at vdd/2 nearest 3.2 GHz), run at the other end of the temperature range (-40 C or 125 C; both from 27 C), needs a vtune for 3.2 GHz inside vt_lo .. vt_hi (0.5 V .. vdd - 0.5 V): the least distance inside (negative outside) | at least 0 | 0.18447 | V | tt | 0.18447 | 0.28436 | met on the schematic |
| Self-biased start-up: small-signal gm of the pair over 2/R_p of the loaded tank at the balanced operating point (vtune = vdd/2), least over the bands; 1 is the oscillation condition, 20 % above it for mismatch and model error (the staircase shows every band running) | at least 1.2 | 1.3847 |  | slow | 1.3847 | 2.0928 | met on the schematic |
| DR-8: self-biased KVCO flat within +-10 % over the window's middle half, worst band: (kmax - kmin)/(kmax + kmin) of the staircase's slopes | at most 10 | 8.0299 | % | slow | 3.7274 | 8.0299 | met on the schematic |
| DR-8: every self-biased band's frequency rises at each of the nine window points (1 = all bands) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Fallback (mirror) mode start-up: gm of the pair over 2/R_p at the balanced operating point, least over the bands | at least 1.2 | 1.2675 |  | slow | 1.2675 | 1.9859 | met on the schematic (stretch) |
| DR-4: the detector's reset pulse (up and dn both above vdd/2 in an aligned cycle) at most 200 ps, the static phase error budget's reset | at most 200 | 194.93 | ps | slow | 116.99 | 194.93 | met on the schematic |
| Architecture, pfd row: reset pulse of 150 to 200 ps at every corner (the lower end keeps margin against a dead zone) | at least 150 | 116.99 | ps | fast | 116.99 | 194.93 | missed on the schematic |
| DR-4: DC up and down currents matched within 2 % at vtune = 0.4 V, vdd/2 and vdd - 0.4 V (the worst of the three) | at least -2, at most 2 | -0.825 | % | fast | -0.825 | -0.413 | met on the schematic |
| Review L-6: the dummy node moves at most 10 mV from its idle level while the whole of the other pump current is steered into or out of it (the first cut's buffer railed there) | at most 10 | 2.08 | mV | slow | 1.09 | 2.08 | met on the schematic |
| Review L-6, DR-3: vt_hi and vt_lo sense vtune: low with vtune held at vdd/2 through the pump's one-sided states, vt_lo high at 0.4 V, vt_hi high at vdd - 0.4 V (1 = all) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Architecture, reference spur budget: vtune's 100 MHz line at most 3 mV in lock (worst of the three vtune points), read on the filter without the oscillator's own capacitance | at most 3 | 0.6026 | mV | slow | 0.6026 | 0.6026 | met on the schematic |
| Duty cycle of the four phases, the lowest of the four, under mismatch (the DDR4 clock asks 48 to 52 %) | at least 48 | 48.822 | % | tt, 3sigma of 30 samples | 48.822 | 49.881 | met on the schematic |
| Duty cycle of the four phases, the highest of the four, under mismatch (the DDR4 clock asks 48 to 52 %) | at most 52 | 50.339 | % | tt, 3sigma of 30 samples | 49.282 | 50.339 | met on the schematic |
| Loop gain: the pump's current a code step times R1, as measured (bias block feeding cp; lpf's R1 at the corner), at least 0.225 V - 4 % (DR-2: I_cp R1 held within +-4 % over process, supply and temperature) | at least 0.216 | 0.21674 | V | slow temp=-40 | 0.21674 | 0.22986 | met on the schematic |
| Loop gain: the pump's current a code step times R1, as measured, at most 0.225 V + 4 % (DR-2) | at most 0.234 | 0.22986 | V | fast temp=-40 | 0.21674 | 0.22986 | met on the schematic |
| Pump: largest \|up - down\| current mismatch with both on, at 0.4 V, vdd/2 and vdd - 0.4 V, no device mismatch (architecture, cp row: within +-2 % across the window) | at most 2 | 2.7344 | % | fast temp=125 | 0.46276 | 2.7344 | missed on the schematic |
