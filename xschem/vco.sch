v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: NMOS cross-coupled pair (sources at vss), PMOS tail from vdd into the coil's centre tap ct, so the tank sits at the pair's V_GS (architecture, vco row; DR-7).} -700 -760 0 0 0.3 0.3 {}
T {sb = 1: sensing pair (1/85.7 replica of the pair) mirrored against ib/2 drives the tail gate tg through C_load (dynamic self-bias). sb = 0: tg is a 1/85.7 replica diode of the tail fed by ib/2. en = 0: tg pulled to vdd, tail off.} -700 -730 0 0 0.2 0.2 {}
T {Varactor: six pfet_01v8 segments a side, each gate AC-coupled to the tank by a MIM and DC-biased through a res_high_po, well on vtune (C-V monotonic, falling as vtune rises). Segments 1 to 5 sit on taps t1..t5 of a string under a supply-independent reference (0.43 / 0.62 / 0.84 / 1.07 / 1.31 V at tt, rising +0.2 to +0.5 mV/K, about 0.25 V/V with vdd), source/drain on vss. Segment 6 sits on t6 = vdd less about 0.2 V (a quarter of a pnp's V_EB, so t6 rises about 0.3 mV/K) with source/drain and its resistor's body on vtune, so the window's top follows vdd and no pair of its terminals reaches vss. Staggered bumps with heavy end segments hold KVCO within about 14 % of its mean over the whole window at every corner and temperature (within 10 % at 27 C).} -700 -700 0 0 0.2 0.2 {}
T {Bank: 4-bit binary, each bit a MIM pair with an NMOS switch between the inner plates and NMOS pull-downs on both inner nodes, all gated by the bit (1 = capacitor in).} -700 -670 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=ct}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=vtune}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=b3}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} -600 -320 0 0 {name=p8 lab=b0}
C {devices/ipin.sym} -600 -280 0 0 {name=p9 lab=sb}
C {devices/ipin.sym} -600 -240 0 0 {name=p10 lab=en}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=ib}
C {devices/iopin.sym} -600 -160 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 -120 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3 L=0.3 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail: about 2.7 mA at V_SD about 1.1 V; W=240 L=0.3 keeps V_SG near 1 V, in saturation (W=120 needed V_SG 1.38 V)} 40 -470 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=tg}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=ct}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
T {C_load 0.2 pF, tg to vdd, beside the tail gate (about 0.8 pF): keeps the 2f ripple on tg below 1 mV while letting the 25 uA loop slew tg in a few ns (1 pF took over 15 ns)} 230 -440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l6 lab=tg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C2 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
T {ct decoupling 0.5 pF: shorts the tail's 2f common-mode current} 430 -440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l7 lab=ct}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {en = 0 pulls tg to vdd (tail off); W=1 overpowers the 25 uA sink} 640 -470 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l11 lab=tg}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M11 L=0.3 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sb = 0 replica of the tail, 1/133 (W=1.8 vs 240, same L) of the tg sink (0.4 x ib, more at the high bands): about 2.4 mA at tt; W=2.8 (1/85.7 of ib/2) gave 1.6 mA at slow, where band 15 did not start (L-4)} 840 -470 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l14 lab=tg}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l15 lab=rp}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sb = 0 closes the replica's diode (rp to tg); W=2: a few mV at 25 uA} 1040 -470 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l17 lab=rp}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l18 lab=sb}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l19 lab=tg}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sensing diode: takes the sensing pair's current; L=0.5 for mirror accuracy} 1240 -470 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l22 lab=sp}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l23 lab=sp}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 mirror of the sensing current into tg, against the ib/2 sink: tg rises (tail falls) when the pair conducts more than 85.7 x the tg sink} 1440 -470 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l26 lab=sp}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l27 lab=tg}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -400 0 0 {name=C3 model=cap_mim_m3_1 W=13.38 L=13.38 MF=1 spiceprefix=X}
T {fixed tank capacitance, outp to outn, two MIMs in opposite orientation (13.38 um, about 0.37 pF each): band 8 at 3.19 GHz at tt with the six-segment varactor and the 5.75 um bank unit (14.13 um left it at 3.10 GHz)} 1640 -470 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l208 lab=outp}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l209 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -400 0 0 {name=C4 model=cap_mim_m3_1 W=13.38 L=13.38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l210 lab=outn}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l211 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M1 L=0.15 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair: W=36 (85.7 x the 0.42 sensing device, so the loop sets about 85.7 x ib/2 = 2.1 mA at rest), gm well above 2/R_p for a sure start} 40 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l30 lab=outn}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M2 L=0.15 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair, other half: same size as M1} 240 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l34 lab=outp}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sensing pair: minimum W=0.42, 1/85.7 of the pair, same L and gates} 440 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l37 lab=sp}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l38 lab=outp}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l39 lab=ss}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sensing pair, other half} 640 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l41 lab=sp}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l42 lab=outn}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l43 lab=ss}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M6 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sb switch: sensing pair on only when sb = 1; W=4 drops about 1 mV at 25 uA} 840 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l45 lab=ss}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l46 lab=sb}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=M9 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ib diode: 50 uA, W/L=8/1 puts the pin near 0.65 V; the reference of M10, M15, M17} 1040 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l49 lab=ib}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M10 L=1 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink on tg: 0.4 x ib (W=3.2 vs M9's 8); 0.5 x ib put 1.1 V of swing on band 0 at slow (varactor gate 1.973 V)} 1240 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l53 lab=tg}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l56 lab=vss}
T {band-weighted tail: the high bands load the tank more (R_p falls about 1.5x from band 0 to band 15), so b3 adds 30 % and b2 15 % to the tg sink, in both modes; the swing then falls less across the bands} 1400 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=M15 L=1 W=0.96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b3 sink: 0.12 x ib (30 % of M10)} 1440 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l400 lab=tg}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l401 lab=ib}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l402 lab=s3}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l403 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b3 switch, W=1: a few mV} 1640 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l410 lab=s3}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l411 lab=b3}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l412 lab=vss}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l413 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=M17 L=1 W=0.48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b2 sink: 0.06 x ib (15 % of M10)} 1840 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l420 lab=tg}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l421 lab=ib}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l422 lab=s2}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l423 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b2 switch} 2040 -220 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l430 lab=s2}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l431 lab=b2}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l432 lab=vss}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l433 lab=vss}
T {coupling MIMs, outp side C11..C16 then outn C21..C26: side scales with the square root of the segment's weight (about 4.5 x the segment's gate in accumulation)} 0 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C11 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=lv1 lab=outp}
C {devices/lab_pin.sym} 0 130 0 0 {name=lv2 lab=gp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C12 model=cap_mim_m3_1 W=12.71 L=12.71 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=lv3 lab=outp}
C {devices/lab_pin.sym} 200 130 0 0 {name=lv4 lab=gp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C13 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=lv5 lab=outp}
C {devices/lab_pin.sym} 400 130 0 0 {name=lv6 lab=gp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C14 model=cap_mim_m3_1 W=11.21 L=11.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=lv7 lab=outp}
C {devices/lab_pin.sym} 600 130 0 0 {name=lv8 lab=gp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C15 model=cap_mim_m3_1 W=10.38 L=10.38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 0 {name=lv9 lab=outp}
C {devices/lab_pin.sym} 800 130 0 0 {name=lv10 lab=gp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C16 model=cap_mim_m3_1 W=17.47 L=17.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=lv11 lab=outp}
C {devices/lab_pin.sym} 1000 130 0 0 {name=lv12 lab=gp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C21 model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=lv13 lab=outn}
C {devices/lab_pin.sym} 1200 130 0 0 {name=lv14 lab=gn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=C22 model=cap_mim_m3_1 W=12.71 L=12.71 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 0 {name=lv15 lab=outn}
C {devices/lab_pin.sym} 1400 130 0 0 {name=lv16 lab=gn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=C23 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 0 {name=lv17 lab=outn}
C {devices/lab_pin.sym} 1600 130 0 0 {name=lv18 lab=gn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 0 0 {name=C24 model=cap_mim_m3_1 W=11.21 L=11.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 0 {name=lv19 lab=outn}
C {devices/lab_pin.sym} 1800 130 0 0 {name=lv20 lab=gn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=C25 model=cap_mim_m3_1 W=10.38 L=10.38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 0 0 {name=lv21 lab=outn}
C {devices/lab_pin.sym} 2000 130 0 0 {name=lv22 lab=gn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 100 0 0 {name=C26 model=cap_mim_m3_1 W=17.47 L=17.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 70 0 0 {name=lv23 lab=outn}
C {devices/lab_pin.sym} 2200 130 0 0 {name=lv24 lab=gn6}
T {segments M21..M26 (outp) and M61..M66 (outn), L=0.5, W in units of 19 um: 2.05 / 0.9 / 0.75 / 0.7 / 0.6 / 1.7. Segments 1 and 6 are heavy because only half of their bumps falls inside the window; segment 6 has source/drain on vtune} 0 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M21 L=0.5 W=39.0 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=lv25 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=lv26 lab=gp1}
C {devices/lab_pin.sym} 20 330 0 0 {name=lv27 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=lv28 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M22 L=0.5 W=17.1 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=lv29 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=lv30 lab=gp2}
C {devices/lab_pin.sym} 220 330 0 0 {name=lv31 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=lv32 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M23 L=0.5 W=14.25 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=lv33 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=lv34 lab=gp3}
C {devices/lab_pin.sym} 420 330 0 0 {name=lv35 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=lv36 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M24 L=0.5 W=13.3 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=lv37 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=lv38 lab=gp4}
C {devices/lab_pin.sym} 620 330 0 0 {name=lv39 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=lv40 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M25 L=0.5 W=11.4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=lv41 lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=lv42 lab=gp5}
C {devices/lab_pin.sym} 820 330 0 0 {name=lv43 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=lv44 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M26 L=0.5 W=32.3 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=lv45 lab=vtune}
C {devices/lab_pin.sym} 980 300 0 0 {name=lv46 lab=gp6}
C {devices/lab_pin.sym} 1020 330 0 0 {name=lv47 lab=vtune}
C {devices/lab_pin.sym} 1020 300 0 0 {name=lv48 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M61 L=0.5 W=39.0 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=lv49 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=lv50 lab=gn1}
C {devices/lab_pin.sym} 1220 330 0 0 {name=lv51 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=lv52 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M62 L=0.5 W=17.1 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=lv53 lab=vss}
C {devices/lab_pin.sym} 1380 300 0 0 {name=lv54 lab=gn2}
C {devices/lab_pin.sym} 1420 330 0 0 {name=lv55 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=lv56 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M63 L=0.5 W=14.25 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=lv57 lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=lv58 lab=gn3}
C {devices/lab_pin.sym} 1620 330 0 0 {name=lv59 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=lv60 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M64 L=0.5 W=13.3 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=lv61 lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=lv62 lab=gn4}
C {devices/lab_pin.sym} 1820 330 0 0 {name=lv63 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=lv64 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M65 L=0.5 W=11.4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=lv65 lab=vss}
C {devices/lab_pin.sym} 1980 300 0 0 {name=lv66 lab=gn5}
C {devices/lab_pin.sym} 2020 330 0 0 {name=lv67 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=lv68 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=M66 L=0.5 W=32.3 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=lv69 lab=vtune}
C {devices/lab_pin.sym} 2180 300 0 0 {name=lv70 lab=gn6}
C {devices/lab_pin.sym} 2220 330 0 0 {name=lv71 lab=vtune}
C {devices/lab_pin.sym} 2220 300 0 0 {name=lv72 lab=vtune}
T {gate bias, 12 alike: W=0.35 L=16 (about 17 kOhm, settles in about 7 ns, loads the tank under 5 % in Q); R16/R26 lie over segment 6's n-well (body on vtune)} 0 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R11 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=lv73 lab=gp1}
C {devices/lab_pin.sym} 0 530 0 0 {name=lv74 lab=t1}
C {devices/lab_pin.sym} -20 500 0 0 {name=lv75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=R12 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=lv76 lab=gp2}
C {devices/lab_pin.sym} 200 530 0 0 {name=lv77 lab=t2}
C {devices/lab_pin.sym} 180 500 0 0 {name=lv78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R13 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=lv79 lab=gp3}
C {devices/lab_pin.sym} 400 530 0 0 {name=lv80 lab=t3}
C {devices/lab_pin.sym} 380 500 0 0 {name=lv81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=R14 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=lv82 lab=gp4}
C {devices/lab_pin.sym} 600 530 0 0 {name=lv83 lab=t4}
C {devices/lab_pin.sym} 580 500 0 0 {name=lv84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=R15 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=lv85 lab=gp5}
C {devices/lab_pin.sym} 800 530 0 0 {name=lv86 lab=t5}
C {devices/lab_pin.sym} 780 500 0 0 {name=lv87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=R16 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=lv88 lab=gp6}
C {devices/lab_pin.sym} 1000 530 0 0 {name=lv89 lab=t6}
C {devices/lab_pin.sym} 980 500 0 0 {name=lv90 lab=vtune}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R21 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=lv91 lab=gn1}
C {devices/lab_pin.sym} 1200 530 0 0 {name=lv92 lab=t1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=lv93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=R22 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 470 0 0 {name=lv94 lab=gn2}
C {devices/lab_pin.sym} 1400 530 0 0 {name=lv95 lab=t2}
C {devices/lab_pin.sym} 1380 500 0 0 {name=lv96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=R23 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=lv97 lab=gn3}
C {devices/lab_pin.sym} 1600 530 0 0 {name=lv98 lab=t3}
C {devices/lab_pin.sym} 1580 500 0 0 {name=lv99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 500 0 0 {name=R24 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 470 0 0 {name=lv100 lab=gn4}
C {devices/lab_pin.sym} 1800 530 0 0 {name=lv101 lab=t4}
C {devices/lab_pin.sym} 1780 500 0 0 {name=lv102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 500 0 0 {name=R25 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 470 0 0 {name=lv103 lab=gn5}
C {devices/lab_pin.sym} 2000 530 0 0 {name=lv104 lab=t5}
C {devices/lab_pin.sym} 1980 500 0 0 {name=lv105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 500 0 0 {name=R26 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 470 0 0 {name=lv106 lab=gn6}
C {devices/lab_pin.sym} 2200 530 0 0 {name=lv107 lab=t6}
C {devices/lab_pin.sym} 2180 500 0 0 {name=lv108 lab=vtune}
T {taps: string R2..R6 (W=1.41, about 26 kOhm) under t5 = V_EB(QR) + I1 x RX copied by the follower MF (MR its replica diode); t6 from the divider RA/RB across the pnp QD} 0 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=R2 W=1.41 L=19.38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=lv109 lab=t5}
C {devices/lab_pin.sym} 200 730 0 0 {name=lv110 lab=t4}
C {devices/lab_pin.sym} 180 700 0 0 {name=lv111 lab=vss}
T {t5 to t4 (0.80)} 220 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=R3 W=1.41 L=17.77 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=lv112 lab=t4}
C {devices/lab_pin.sym} 400 730 0 0 {name=lv113 lab=t3}
C {devices/lab_pin.sym} 380 700 0 0 {name=lv114 lab=vss}
T {t4 to t3 (0.635)} 420 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=R4 W=1.41 L=17.77 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=lv115 lab=t3}
C {devices/lab_pin.sym} 600 730 0 0 {name=lv116 lab=t2}
C {devices/lab_pin.sym} 580 700 0 0 {name=lv117 lab=vss}
T {t3 to t2 (0.47)} 620 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=R5 W=1.41 L=14.78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=lv118 lab=t2}
C {devices/lab_pin.sym} 800 730 0 0 {name=lv119 lab=t1}
C {devices/lab_pin.sym} 780 700 0 0 {name=lv120 lab=vss}
T {t2 to t1 (0.33 of t5)} 820 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 700 0 0 {name=R6 W=1.41 L=35.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 670 0 0 {name=lv121 lab=t1}
C {devices/lab_pin.sym} 1000 730 0 0 {name=lv122 lab=vss}
C {devices/lab_pin.sym} 980 700 0 0 {name=lv123 lab=vss}
T {t1 to vss} 1020 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MRN L=1 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=lv124 lab=rfp}
C {devices/lab_pin.sym} -20 900 0 0 {name=lv125 lab=ib}
C {devices/lab_pin.sym} 20 930 0 0 {name=lv126 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=lv127 lab=vss}
T {MRN: 0.4 x ib (W=3.2 vs M9's 8)} 40 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MRP L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=lv128 lab=vdd}
C {devices/lab_pin.sym} 180 900 0 0 {name=lv129 lab=rfp}
C {devices/lab_pin.sym} 220 930 0 0 {name=lv130 lab=rfp}
C {devices/lab_pin.sym} 220 900 0 0 {name=lv131 lab=vdd}
T {MRP: W/L=16 keeps V_SD,sat near 0.2 V} 240 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MS1 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=lv132 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=lv133 lab=rfp}
C {devices/lab_pin.sym} 420 930 0 0 {name=lv134 lab=rfs}
C {devices/lab_pin.sym} 420 900 0 0 {name=lv135 lab=vdd}
T {MS1: 1.25 x MRN's current into rfs, saturated down to 1.71 V (L=4 W=50 went triode there)} 440 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=MR L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=lv136 lab=rfs}
C {devices/lab_pin.sym} 580 900 0 0 {name=lv137 lab=rfd}
C {devices/lab_pin.sym} 620 930 0 0 {name=lv138 lab=rfd}
C {devices/lab_pin.sym} 620 900 0 0 {name=lv139 lab=rfs}
T {MR: replica diode of MF} 640 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MB L=1 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=lv140 lab=rfd}
C {devices/lab_pin.sym} 780 900 0 0 {name=lv141 lab=ib}
C {devices/lab_pin.sym} 820 930 0 0 {name=lv142 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=lv143 lab=vss}
T {MB: 0.2 x ib under MR} 840 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MS2 L=2 W=320 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=lv144 lab=vdd}
C {devices/lab_pin.sym} 980 900 0 0 {name=lv145 lab=rfp}
C {devices/lab_pin.sym} 1020 930 0 0 {name=lv146 lab=t5}
C {devices/lab_pin.sym} 1020 900 0 0 {name=lv147 lab=vdd}
T {MS2: 10 x MRP (about 195 uA at tt): the string's 54 uA and MF's share} 1040 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MF L=1 W=152 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=lv148 lab=t5}
C {devices/lab_pin.sym} 1180 900 0 0 {name=lv149 lab=rfd}
C {devices/lab_pin.sym} 1220 930 0 0 {name=lv150 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=lv151 lab=t5}
T {MF: follower, near MR's density, so t5 = rfs within about 30 mV} 1240 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 900 0 0 {name=RX W=0.35 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 870 0 0 {name=lv152 lab=rfs}
C {devices/lab_pin.sym} 1400 930 0 0 {name=lv153 lab=rfe}
C {devices/lab_pin.sym} 1380 900 0 0 {name=lv154 lab=vss}
T {RX about 36 kOhm: I1 x RX = 0.53 V, PTAT, on V_EB: t5 1.31 V at tt, +0.5 mV/K} 1440 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 900 0 0 {name=QR model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=lv155 lab=rfe}
C {devices/lab_pin.sym} 1580 900 0 0 {name=lv156 lab=vss}
C {devices/lab_pin.sym} 1620 930 0 0 {name=lv157 lab=vss}
T {QR: one 3.4 x 3.4 pnp, V_EB about 0.75 V} 1640 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 1800 900 0 0 {name=QD model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=lv158 lab=vdd}
C {devices/lab_pin.sym} 1780 900 0 0 {name=lv159 lab=td}
C {devices/lab_pin.sym} 1820 930 0 0 {name=lv160 lab=vss}
T {QD: V_EB about 0.79 V below vdd, -1.1 mV/K} 1840 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MZ L=1 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=lv161 lab=td}
C {devices/lab_pin.sym} 1980 900 0 0 {name=lv162 lab=ib}
C {devices/lab_pin.sym} 2020 930 0 0 {name=lv163 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=lv164 lab=vss}
T {MZ: 0.2 x ib, QD's base and the divider} 2040 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2200 900 0 0 {name=RA W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 870 0 0 {name=lv165 lab=vdd}
C {devices/lab_pin.sym} 2200 930 0 0 {name=lv166 lab=t6}
C {devices/lab_pin.sym} 2180 900 0 0 {name=lv167 lab=vss}
T {RA/RB = 1/4 of V_EB: t6 about vdd - 0.2 V} 2240 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 900 0 0 {name=RB W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 870 0 0 {name=lv168 lab=t6}
C {devices/lab_pin.sym} 2400 930 0 0 {name=lv169 lab=td}
C {devices/lab_pin.sym} 2380 900 0 0 {name=lv170 lab=vss}
T {RB: about 115 kOhm, 3 x RA} 2440 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 900 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 870 0 0 {name=lv171 lab=t6}
C {devices/lab_pin.sym} 2600 930 0 0 {name=lv172 lab=vss}
T {CT 0.8 pF: holds t6 against the gates' 2f ripple} 2640 830 0 0 0.15 0.15 {}
T {bank: unit MIM 5.75 x 5.75 um = about 70 fF each side (5.5 um, 63.9 fF, left the lowest band only 28 MHz under 3.12 GHz at fast with the six-segment varactor), MF = 1, 2, 4, 8 for b0..b3; switch W=16 nf=4 L=0.15 per unit (W=8 let the swing fall to 0.61 V at band 15; W=24 cost band 0 about 2.5 % in frequency from its off-state junctions), mult = 1, 2, 4, 8; pull-downs W=1 L=0.15 hold the inner nodes at vss when the bit is 1} 0 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1150 0 0 {name=C30 model=cap_mim_m3_1 W=5.75 L=5.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l144 lab=outp}
C {devices/lab_pin.sym} 0 1180 0 0 {name=l145 lab=ba0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1150 0 0 {name=C40 model=cap_mim_m3_1 W=5.75 L=5.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 1120 0 0 {name=l146 lab=outn}
C {devices/lab_pin.sym} 150 1180 0 0 {name=l147 lab=bb0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1150 0 0 {name=C31 model=cap_mim_m3_1 W=5.75 L=5.75 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 1120 0 0 {name=l148 lab=outp}
C {devices/lab_pin.sym} 300 1180 0 0 {name=l149 lab=ba1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1150 0 0 {name=C41 model=cap_mim_m3_1 W=5.75 L=5.75 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 450 1120 0 0 {name=l150 lab=outn}
C {devices/lab_pin.sym} 450 1180 0 0 {name=l151 lab=bb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1150 0 0 {name=C32 model=cap_mim_m3_1 W=5.75 L=5.75 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 1120 0 0 {name=l152 lab=outp}
C {devices/lab_pin.sym} 600 1180 0 0 {name=l153 lab=ba2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1150 0 0 {name=C42 model=cap_mim_m3_1 W=5.75 L=5.75 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 750 1120 0 0 {name=l154 lab=outn}
C {devices/lab_pin.sym} 750 1180 0 0 {name=l155 lab=bb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1150 0 0 {name=C33 model=cap_mim_m3_1 W=5.75 L=5.75 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1120 0 0 {name=l156 lab=outp}
C {devices/lab_pin.sym} 900 1180 0 0 {name=l157 lab=ba3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1150 0 0 {name=C43 model=cap_mim_m3_1 W=5.75 L=5.75 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 1120 0 0 {name=l158 lab=outn}
C {devices/lab_pin.sym} 1050 1180 0 0 {name=l159 lab=bb3}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=M30 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b0 switch} 40 1300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l160 lab=ba0}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l161 lab=b0}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l162 lab=bb0}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1350 0 0 {name=M31 L=0.15 W=16 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b1 switch} 340 1300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l164 lab=ba1}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l165 lab=b1}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l166 lab=bb1}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=M32 L=0.15 W=16 nf=4 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b2 switch} 640 1300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l168 lab=ba2}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l169 lab=b2}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l170 lab=bb2}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1350 0 0 {name=M33 L=0.15 W=16 nf=4 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b3 switch} 940 1300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 1320 0 0 {name=l172 lab=ba3}
C {devices/lab_pin.sym} 880 1350 0 0 {name=l173 lab=b3}
C {devices/lab_pin.sym} 920 1380 0 0 {name=l174 lab=bb3}
C {devices/lab_pin.sym} 920 1350 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1550 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-downs, 8 alike: W=1 L=0.15, low DC impedance, small junction} 40 1490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l176 lab=ba0}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l177 lab=b0}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 1550 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 1520 0 0 {name=l180 lab=bb0}
C {devices/lab_pin.sym} 130 1550 0 0 {name=l181 lab=b0}
C {devices/lab_pin.sym} 170 1580 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 170 1550 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1550 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1520 0 0 {name=l184 lab=ba1}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l185 lab=b1}
C {devices/lab_pin.sym} 320 1580 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 320 1550 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 1550 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1520 0 0 {name=l188 lab=bb1}
C {devices/lab_pin.sym} 430 1550 0 0 {name=l189 lab=b1}
C {devices/lab_pin.sym} 470 1580 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 470 1550 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1550 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1520 0 0 {name=l192 lab=ba2}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l193 lab=b2}
C {devices/lab_pin.sym} 620 1580 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 1550 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1520 0 0 {name=l196 lab=bb2}
C {devices/lab_pin.sym} 730 1550 0 0 {name=l197 lab=b2}
C {devices/lab_pin.sym} 770 1580 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 770 1550 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1550 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1520 0 0 {name=l200 lab=ba3}
C {devices/lab_pin.sym} 880 1550 0 0 {name=l201 lab=b3}
C {devices/lab_pin.sym} 920 1580 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 920 1550 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1550 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 1520 0 0 {name=l204 lab=bb3}
C {devices/lab_pin.sym} 1030 1550 0 0 {name=l205 lab=b3}
C {devices/lab_pin.sym} 1070 1580 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1070 1550 0 0 {name=l207 lab=vss}
T {off-state bias, 8 alike: res_high_po W=0.35 L=100 (about 100 kOhm) from each inner node to ct, so an open cell's nodes sit at the tank's common mode (switch V_GS about -0.7 V, junctions reversed) instead of floating; costs 7 uA from ct per closed cell node and under 1% of tank Q} 0 1670 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1750 0 0 {name=R30 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1720 0 0 {name=l212 lab=ba0}
C {devices/lab_pin.sym} 0 1780 0 0 {name=l213 lab=ct}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 1750 0 0 {name=R40 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 1720 0 0 {name=l215 lab=bb0}
C {devices/lab_pin.sym} 150 1780 0 0 {name=l216 lab=ct}
C {devices/lab_pin.sym} 130 1750 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1750 0 0 {name=R31 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1720 0 0 {name=l218 lab=ba1}
C {devices/lab_pin.sym} 300 1780 0 0 {name=l219 lab=ct}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 1750 0 0 {name=R41 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 1720 0 0 {name=l221 lab=bb1}
C {devices/lab_pin.sym} 450 1780 0 0 {name=l222 lab=ct}
C {devices/lab_pin.sym} 430 1750 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1750 0 0 {name=R32 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1720 0 0 {name=l224 lab=ba2}
C {devices/lab_pin.sym} 600 1780 0 0 {name=l225 lab=ct}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 1750 0 0 {name=R42 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 1720 0 0 {name=l227 lab=bb2}
C {devices/lab_pin.sym} 750 1780 0 0 {name=l228 lab=ct}
C {devices/lab_pin.sym} 730 1750 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1750 0 0 {name=R33 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1720 0 0 {name=l230 lab=ba3}
C {devices/lab_pin.sym} 900 1780 0 0 {name=l231 lab=ct}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 1750 0 0 {name=R43 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 1720 0 0 {name=l233 lab=bb3}
C {devices/lab_pin.sym} 1050 1780 0 0 {name=l234 lab=ct}
C {devices/lab_pin.sym} 1030 1750 0 0 {name=l235 lab=vss}
