<!-- signoff run signoff/kul-strobe-pll.toml (its spec/table.md) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Range: low end of the span the bands cover without a gap, self-biased | at most 3.12 | 3.076 | GHz | fast | 2.7412 | 3.076 | met on the schematic |
| Range: high end of the span the bands cover without a gap, self-biased | at least 3.28 | 3.4259 | GHz | slow | 3.4259 | 3.8162 | met on the schematic |
| Range: least overlap of adjacent bands, as a share of the smaller band's span | at least 30 | 43.278 | % | slow | 43.278 | 65.017 | met on the schematic |
| Reference spur at 100 MHz offset, slow corner, extracted | at most -42 | -69.07 | dBc | slow | -69.07 | -69.07 | met on the schematic |
| Deterministic jitter, peak-to-peak TIE of the 1.6 GHz output, ten cycles in lock, noiseless | at most 5 | 0.784 | ps | slow | 0.116 | 0.784 | met on the schematic |
| Random jitter, rms, 10 kHz to 50 MHz at the 1.6 GHz output, from .noise and the ISF | at most 2 | 0.58973 | ps | slow temp=125 | 0.43617 | 0.58973 | met on the schematic |
| Static phase error, untrimmed, mean and 3 sigma under mismatch | at least -50, at most 50 | -36.512 | ps | slow, 3sigma of 30 samples | -36.512 | -0.45751 | met on the schematic |
| Loop dynamics: closed-loop -3 dB bandwidth, lower bound | at least 2 | 2.7454 | MHz | fast temp=125 | 2.7454 | 3.6279 | met on the schematic |
| Loop dynamics: closed-loop -3 dB bandwidth, upper bound | at most 3.5 | 3.6279 | MHz | fast temp=-40 | 2.7454 | 3.6279 | missed on the schematic |
| Loop dynamics: closed-loop jitter-transfer peaking | at most 1.5 | 1.1324 | dB | slow temp=125 | 0.84909 | 1.1324 | met on the schematic |
| Quadrature spacing: worst deviation of the four phase spacings from 90 degrees, under mismatch, extracted | at most 5 | 5.3598 | deg | tt, 3sigma of 30 samples | -1.3725 | 5.3598 | missed on the schematic |
| Power of the analog loop in lock, outputs loaded, typical corner | at most 19 | 16.052 | mW | tt | 16.052 | 16.052 | met on the schematic |
| Power of the routed logic at 100 MHz, typical corner | at most 1 | 3.581 | mW | tt | 3.581 | 3.581 | missed |
| Agreement of model and transistors on a reference phase-step response | at most 20 | 13.371 | % | fast | 3.147 | 13.371 | met on the schematic |
| Lock held on transistors: largest reference-to-feedback edge offset over ten cycles, typical corner | at most 200 | 16.89 | ps | tt | 16.89 | 16.89 | met on the schematic |
| Lock held on transistors at every corner: largest reference-to-feedback edge offset over ten cycles | at most 200 | 23.77 | ps | slow | 16.49 | 23.77 | met on the schematic |
| Logic: failing cocotb cases against the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic flow: worst setup slack at 100 MHz | at least 0 | 0.446 | ns | tt | 0.446 | 0.446 | met |
| Logic flow: worst hold slack | at least 0 | 0.096 | ns | tt | 0.096 | 0.096 | met |
| Logic flow: DRC violations in the routed block | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic flow: LVS mismatches of the routed block | at most 0 | 0 |  | tt | 0 | 0 | met |
| Device stress: largest steady-state voltage across any two terminals, bulk included, of any 1.8 V device in the oscillator | at most 1.95 | 1.9163 | V | fast | 1.7295 | 1.9163 | met on the schematic |
| Cold start to lock, the model driving the RTL | at most 40 | 230.46 | us | slow temp=125 | 228.86 | 230.46 | missed on the schematic (stretch) |
| Self-biased swing, differential peak, within -10% of 0.70 V | at least 0.63 | 0.63856 | V | slow | 0.63856 | 0.73296 | met on the schematic (stretch) |
| Self-biased swing, differential peak, within +10% of 0.70 V | at most 0.77 | 0.73296 | V | tt | 0.63856 | 0.73296 | met on the schematic (stretch) |
| Fallback (mirror) mode: low end of the covered span | at most 3.12 | 3.0776 | GHz | fast | 2.7405 | 3.0776 | met on the schematic (stretch) |
| Fallback (mirror) mode: high end of the covered span | at least 3.28 | 3.4255 | GHz | slow | 3.4255 | 3.8189 | met on the schematic (stretch) |
| Fallback (mirror) mode: random jitter, rms, 10 kHz to 50 MHz | at most 2 | 0.5531 | ps | slow temp=27 | 0.40097 | 0.5531 | met on the schematic (stretch) |
| ISF DC content at the tank, self-biased | no limit | -0.01876 |  | tt | -0.01876 | -0.0021054 | measured on the schematic (stretch) |
| ISF DC content at the tank, mirror tail | no limit | -0.019434 |  | tt | -0.019434 | -0.01103 | measured on the schematic (stretch) |
| ISF peak at the tank, self-biased | no limit | 1.0454 |  | tt | 1.0429 | 1.0595 | measured on the schematic (stretch) |
| ISF peak at the tank, mirror tail | no limit | 1.0481 |  | tt | 1.0272 | 1.0481 | measured on the schematic (stretch) |
| The loop acts: in the transistor loop, a known 40 ps phase error (fb late) gives a net pump charge into vtune of at least half the hand-over's charge slope x 40 ps, and the transistor detector and pump's charge rises with fb's lateness (1 = both) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Transistor loop: fb rising edges in the ten measured reference cycles (one a cycle) | at least 10, at most 10 | 10 |  | tt | 10 | 10 | met on the schematic |
| Transistor loop: measured cycles without exactly one fb edge, or without 16 ph0 cycles (32 tank cycles) between fb edges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Settling run (transistor pfd, cp, lpf; behavioural oscillator and dividers fitted to the corner) settles from the preset voltages and a 1 ns phase error: the offset moves under 1 ps over each of two ten-cycle spans (0.1 ps a cycle), within 500 reference cycles | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Settling run: time from the loop's closing (vtune at vdd/2, fb 1 ns late) until the fb - ref offset stays within 10 ps of its settled value | at most 3 | 3.48 | us | slow | 1.42 | 3.48 | missed on the schematic |
| Duty cycle of each of the four phases in the transistor loop, lowest, over the ten measured cycles (the DDR4 clock's 48 to 52 %) | at least 48 | 49.107 | % | fast | 49.107 | 50.794 | met on the schematic |
| Duty cycle of each of the four phases in the transistor loop, highest, over the ten measured cycles (the DDR4 clock's 48 to 52 %) | at most 52 | 50.835 | % | slow | 49.119 | 50.835 | met on the schematic |
| Quadrature in the transistor loop: worst \|spacing - 90 deg\| between successive phases' rising edges over the ten measured cycles (the quadrature row's 5 deg, nominal devices) | at most 5 | 0.408 | deg | tt | 0.183 | 0.408 | met on the schematic |
| Review C-1: the loop's open twin (the loaded tank and dividers through the same settled lead-in and vtune corrections, then held) has a ph0 TIE of at most 1 ps peak to peak over the loop's measured span, so that dj_pp_ps measures the locked loop, not the tank's start-up | at most 1 | 0.638 | ps | fast | 0.297 | 0.638 | met on the schematic |
| Transistor loop: worst \|mean period - 625 ps\| of the four phases over the ten measured cycles | at most 1 | 0.004 | ps | slow | 0.001 | 0.004 | met on the schematic |
| Second review, case 3: the band chosen at this corner (f at vdd/2 nearest 3.2 GHz), run at the other end of the temperature range (-40 C or 125 C; both from 27 C), needs a vtune for 3.2 GHz inside vt_lo .. vt_hi (0.5 V .. vdd - 0.5 V): the least distance inside (negative outside) | at least 0 | 0.18574 | V | slow | 0.18574 | 0.30936 | met on the schematic |
| Self-biased start-up: small-signal gm of the pair over 2/R_p of the loaded tank at the balanced operating point (vtune = vdd/2), least over the bands; 1 is the oscillation condition, 20 % above it for mismatch and model error (the staircase shows every band running) | at least 1.2 | 1.276 |  | slow | 1.276 | 2.0023 | met on the schematic |
| DR-8: self-biased KVCO flat within +-10 % over the window's middle half, worst band: (kmax - kmin)/(kmax + kmin) of the staircase's slopes | at most 10 | 5.8548 | % | fast | 1.2181 | 5.8548 | met on the schematic |
| DR-8: every self-biased band's frequency rises at each of the nine window points (1 = all bands) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Fallback (mirror) mode start-up: gm of the pair over 2/R_p at the balanced operating point, least over the bands | at least 1.2 | 1.0769 |  | slow | 1.0769 | 1.9004 | missed on the schematic (stretch) |
| C-9: self-biased KVCO within +-10 % of its secant over the whole window (0.4 V .. vdd - 0.4 V), every band at the corner's temperature and the lowest, chosen and highest bands at the other end(s) of -40 .. 125 C | at most 10 | 11.69 | % | slow | 5.9921 | 11.69 | missed on the schematic |
| C-3: no vco terminal pair, bulk included, over 1.95 V at 1.71 V and 1.89 V, 125 C (the corner's process, resistors and capacitors), bands 0 and 15, both modes, every window point and the vdd rail | at most 1.95 | 1.9198 | V | fast | 1.9016 | 1.9198 | met on the schematic |
| The self-bias's benefit at the tank: \|ISF DC term\| with the mirror tail less \|ISF DC term\| self-biased, same deck and band (the self-biased one no larger) | at least 0 | -0.00665 |  | fast | -0.00665 | 0.0089246 | missed on the schematic |
| The self-biased swing within 1 % of its final value after a band switch, inside the band search's wait (SETTLE, 256 reference cycles in rtl/pll_ctrl.sv) | at most 2.56 | 0.987 | us | slow | 0.267 | 0.987 | met on the schematic |
| The swing's excursion past its final value after a band switch, as a share of it: the slow amplitude loop settles without ringing | at most 1 | 0.035 | % | slow | 0.002 | 0.035 | met on the schematic |
| The self-biased swing within 1 % of its final value after en rises, inside the sequencer's amplitude wait at its reset code (AMP_WAIT 1: 512 reference cycles) | at most 5.12 | 2.177 | us | slow | 0.837 | 2.177 | met on the schematic |
| C-2: the self-biased tail current's spread under mismatch at the lock band, sigma over mean | at most 0.08 | 0.0297 |  | slow, sigma/mean of 30 samples | 0.023354 | 0.0297 | met on the schematic |
| C-2, C-4: the self-biased differential peak swing at the lock band, mean +- 3 sigma under mismatch, inside 0.70 V +-10 % | at least 0.63, at most 0.77 | 0.76712 | V | fast, 3sigma of 30 samples | 0.64103 | 0.76712 | met on the schematic |
| C-2: the self-biased start-up margin (gm of the pair over 2/R_p at vdd/2, least over the bands), mean - 3 sigma under mismatch | at least 1.2 | 1.2523 |  | slow, 3sigma of 30 samples | 1.2523 | 2.1128 | met on the schematic |
| C-2: the fallback (mirror) mode's start-up margin, least over the bands, mean - 3 sigma under mismatch (a stretch row, as the nominal fallback_startup: the binding rows apply in self-biased mode) | at least 1.2 | 1.0278 |  | slow, 3sigma of 30 samples | 1.0278 | 2.0311 | missed on the schematic (stretch) |
| DR-4: the detector's reset pulse (up and dn both above vdd/2 in an aligned cycle) at most 200 ps, the static phase error budget's reset; the widest of the three vtune points | at most 200 | 197.61 | ps | slow | 118.21 | 197.61 | met on the schematic |
| S-2: detector and pump without a dead zone: fb 2 and 5 ps earlier than the skew of zero net charge s0 give a negative net charge, 2 and 5 ps later a positive one, at each of the three vtune points and at the lock band's and KCAL's lowest code (1 = all; nominal run) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| S-1: the net charge's change from s0 - 2 to s0 + 2 ps over the skew's change read back, against the pump's DC current at the code, within +-10 % (the value farthest from 1 over the three vtune points and the two codes; nominal run) | at least 0.9, at most 1.1 | 1.2722 | I_cp | fast | 1.1468 | 1.2722 | missed on the schematic |
| DR-4: DC up and down currents matched within 2 % at vtune = 0.4 V, vdd/2 and vdd - 0.4 V (the worst of the three) | at least -2, at most 2 | -0.34 | % | fast | -0.34 | -0.022 | met on the schematic |
| Review L-6: the dummy node moves at most 10 mV from its idle level while the whole of the other pump current is steered into or out of it (the first cut's buffer railed there) | at most 10 | 1.81 | mV | slow | 0.98 | 1.81 | met on the schematic |
| Review L-6, DR-3: vt_hi and vt_lo sense vtune: low with vtune held at vdd/2 through the pump's one-sided states, vt_lo high at 0.4 V, vt_hi high at vdd - 0.4 V (1 = all) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Architecture, reference spur budget: vtune's 100 MHz line at most 3 mV in lock (worst of the three vtune points), read on the filter without the oscillator's own capacitance | at most 3 | 0.6788 | mV | slow | 0.6788 | 0.6788 | met on the schematic |
| DR-2 at the pump bench's corners: the pump's current a code step times lpf's R1, within 0.225 V +- 4 %, measured as the model bench's icp_r1 rows measure it at each temperature; one short run a corner | at least 0.216, at most 0.234 | 0.21869 | V | slow | 0.21869 | 0.22752 | met on the schematic |
| Duty cycle of the four phases, the lowest of the four, under mismatch (the DDR4 clock asks 48 to 52 %) | at least 48 | 48.452 | % | tt, 3sigma of 30 samples | 48.452 | 49.953 | met on the schematic |
| Duty cycle of the four phases, the highest of the four, under mismatch (the DDR4 clock asks 48 to 52 %) | at most 52 | 50.616 | % | tt, 3sigma of 30 samples | 49.05 | 50.616 | met on the schematic |
| divbuf's drawing within the kit's antenna ratios on every layer (Magic's antenna check on its GDS): no violation | at most 0 | 0 |  | tt | 0 | 0 | met |
| fb counts 32 tank cycles an edge in bands 0 to 2 and in every band the search visits at 102.5 MHz (vtune at vdd/2), and in band 0 with vtune at vdd, at the low supply, cold and hot | at most 0 | 0 |  | tt temp=-40 vdd=1.71 | 0 | 0 | met on the schematic |
| The band search at a 102.5 MHz reference keeps a band within TOL_CNT of its count (no NO_BAND) | at least 1 | 1 |  | tt temp=-40 vdd=1.71 | 1 | 1 | met on the schematic |
| Loop gain: the pump's current a code step times R1, as measured (bias block feeding cp; lpf's R1 at the corner), at least 0.225 V - 4 % (DR-2: I_cp R1 held within +-4 % over process, supply and temperature) | at least 0.216 | 0.21853 | V | slow temp=125 | 0.21853 | 0.22752 | met on the schematic |
| Loop gain: the pump's current a code step times R1, as measured, at most 0.225 V + 4 % (DR-2) | at most 0.234 | 0.22752 | V | fast temp=-40 | 0.21853 | 0.22752 | met on the schematic |
| Pump: largest \|up - down\| current mismatch with both on, at 0.4 V, vdd/2 and vdd - 0.4 V, no device mismatch (architecture, cp row: within +-2 % across the window) | at most 2 | 0.39105 | % | slow temp=-40 | 0.024262 | 0.39105 | met on the schematic |
| The self-bias's benefit in phase noise: the oscillator's L(1 MHz) with the mirror tail less L(1 MHz) self-biased, same deck, band and vtune (the self-biased one at least as low) | at least 0 | -2.5327 |  | fast temp=27 | -2.5327 | 0.39813 | missed on the schematic |
