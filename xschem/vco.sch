v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: NMOS cross-coupled pair (sources at vss), PMOS tail from vdd into the coil's centre tap ct, so the tank sits at the pair's V_GS (architecture, vco row; DR-7).} -700 -760 0 0 0.3 0.3 {}
T {sb = 1: sensing pair (1/85.7 replica of the pair) mirrored against ib/2 drives the tail gate tg through C_load (dynamic self-bias). sb = 0: tg is a 1/85.7 replica diode of the tail fed by ib/2. en = 0: tg pulled to vdd, tail off.} -700 -730 0 0 0.2 0.2 {}
T {Varactor: four pfet_01v8 segments a side, gate AC-coupled to the tank by a MIM and DC-biased from taps of a string under a supply-independent reference (0.72, 0.94, 1.16, 1.38 V at tt, rising about 0.5 mV/K against the varactor's C-V, which moves about -1.5 mV/K, and below the 1.95 V stress limit with the swing at 1.89 V and 125 C; L-3), well on vtune, source/drain on vss (no inversion layer, so C-V is monotonic from vtune 0 to vdd; the staggered taps flatten KVCO; DR-8).} -700 -700 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -400 0 0 {name=C3 model=cap_mim_m3_1 W=14.13 L=14.13 MF=1 spiceprefix=X}
T {fixed tank capacitance, outp to outn, two MIMs in opposite orientation (0.408 pF each, 0.816 pF differential): brings band 8 to about 3.2 GHz with the coil's 2.0 nH} 1640 -470 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l208 lab=outp}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l209 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -400 0 0 {name=C4 model=cap_mim_m3_1 W=14.13 L=14.13 MF=1 spiceprefix=X}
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
T {varactor segments, outp side: MIM 13.4 x 13.4 um (0.37 pF, about 4.5 x the segment's gate) couples the gate; pfet W=19 L=0.5 nf=10; res_high_po W=0.35 L=16 (about 17 kOhm) to the tap: loads the tank by about 5% in Q, settles in about 7 ns} 0 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C11 model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 0 130 0 0 {name=l58 lab=gp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C12 model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 200 130 0 0 {name=l60 lab=gp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C13 model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 400 130 0 0 {name=l62 lab=gp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C14 model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=l63 lab=outp}
C {devices/lab_pin.sym} 600 130 0 0 {name=l64 lab=gp4}
T {outn side: same as the outp side} 800 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C21 model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 0 {name=l65 lab=outn}
C {devices/lab_pin.sym} 800 130 0 0 {name=l66 lab=gn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C22 model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l67 lab=outn}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l68 lab=gn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C23 model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l70 lab=gn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=C24 model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l72 lab=gn4}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M21 L=0.5 W=19 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {varactor: W=19 L=0.5, about 82 fF in accumulation; S/D on vss, well on vtune} 40 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l74 lab=gp1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l76 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M22 L=0.5 W=19 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l78 lab=gp2}
C {devices/lab_pin.sym} 220 330 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l80 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M23 L=0.5 W=19 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l82 lab=gp3}
C {devices/lab_pin.sym} 420 330 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l84 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M24 L=0.5 W=19 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l86 lab=gp4}
C {devices/lab_pin.sym} 620 330 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l88 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M25 L=0.5 W=19 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l90 lab=gn1}
C {devices/lab_pin.sym} 820 330 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l92 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M26 L=0.5 W=19 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l94 lab=gn2}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l96 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M27 L=0.5 W=19 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l98 lab=gn3}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l100 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M28 L=0.5 W=19 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l102 lab=gn4}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l104 lab=vtune}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R11 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
T {gate bias resistors, 8 alike: W=0.35 L=16 (about 17 kOhm); tap t1 to t4 for segments 1 to 4} 40 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 470 0 0 {name=l105 lab=gp1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l106 lab=t1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=R12 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l108 lab=gp2}
C {devices/lab_pin.sym} 200 530 0 0 {name=l109 lab=t2}
C {devices/lab_pin.sym} 180 500 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R13 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l111 lab=gp3}
C {devices/lab_pin.sym} 400 530 0 0 {name=l112 lab=t3}
C {devices/lab_pin.sym} 380 500 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=R14 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l114 lab=gp4}
C {devices/lab_pin.sym} 600 530 0 0 {name=l115 lab=t4}
C {devices/lab_pin.sym} 580 500 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=R21 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l117 lab=gn1}
C {devices/lab_pin.sym} 800 530 0 0 {name=l118 lab=t1}
C {devices/lab_pin.sym} 780 500 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=R22 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l120 lab=gn2}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l121 lab=t2}
C {devices/lab_pin.sym} 980 500 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R23 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l123 lab=gn3}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l124 lab=t3}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=R24 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l126 lab=gn4}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l127 lab=t4}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l128 lab=vss}
T {varactor gate bias: t4 is a supply-independent reference, rfs = V_EB(QR) + I1 x RX (I1 a PTAT share of ib: about +0.5 mV/K, 1.36 V at 27 C), copied onto t4 by the source follower MF whose V_SG cancels the diode MR's (both lvt, weak inversion, bulk on source); string t4 to vss in res_high_po W=1.41 (about 20 kOhm): taps at 1, 0.84, 0.68, 0.52 of t4 (about 1.38 / 1.16 / 0.94 / 0.72 V at tt, 1.39 V at slow, 1.35 V at fast). A vdd divider (7/9 .. 4/9 of vdd) put gp4 at 1.989 V at fast; vdd - 1.3 V_SG of a pfet followed KVCO over temperature but reached 2.13 V at 1.89 V, 125 C (L-3, DR-8)} 0 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=R2 W=1.41 L=13.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l330 lab=t4}
C {devices/lab_pin.sym} 200 730 0 0 {name=l331 lab=t3}
C {devices/lab_pin.sym} 180 700 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=R3 W=1.41 L=13.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l340 lab=t3}
C {devices/lab_pin.sym} 400 730 0 0 {name=l341 lab=t2}
C {devices/lab_pin.sym} 380 700 0 0 {name=l342 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=R4 W=1.41 L=13.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l350 lab=t2}
C {devices/lab_pin.sym} 600 730 0 0 {name=l351 lab=t1}
C {devices/lab_pin.sym} 580 700 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=R5 W=1.41 L=45.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l360 lab=t1}
C {devices/lab_pin.sym} 800 730 0 0 {name=l361 lab=vss}
C {devices/lab_pin.sym} 780 700 0 0 {name=l362 lab=vss}
T {R2..R4 about 3.2 kOhm each, R5 about 10.4 kOhm (W=1.41)} 200 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MRN L=1 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MRN: 0.4 x ib (W=3.2 vs M9's 8) into the pfet mirror MRP} 40 730 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l500 lab=rfp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l501 lab=ib}
C {devices/lab_pin.sym} 20 830 0 0 {name=l502 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l503 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MRP L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MRP: diode of the mirror, L=4 for output resistance} 240 730 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 770 0 0 {name=l510 lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l511 lab=rfp}
C {devices/lab_pin.sym} 220 830 0 0 {name=l512 lab=rfp}
C {devices/lab_pin.sym} 220 800 0 0 {name=l513 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MS1 L=4 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MS1: I_p = 1.25 x MRN's current into rfs (about 25 uA)} 440 730 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 770 0 0 {name=l520 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l521 lab=rfp}
C {devices/lab_pin.sym} 420 830 0 0 {name=l522 lab=rfs}
C {devices/lab_pin.sym} 420 800 0 0 {name=l523 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MR L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MR: diode from rfs down to rfd, the follower's replica (about 10 uA)} 640 730 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 770 0 0 {name=l530 lab=rfs}
C {devices/lab_pin.sym} 580 800 0 0 {name=l531 lab=rfd}
C {devices/lab_pin.sym} 620 830 0 0 {name=l532 lab=rfd}
C {devices/lab_pin.sym} 620 800 0 0 {name=l533 lab=rfs}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MB L=1 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MB: 0.2 x ib sink under MR} 840 730 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 770 0 0 {name=l540 lab=rfd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l541 lab=ib}
C {devices/lab_pin.sym} 820 830 0 0 {name=l542 lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l543 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MS2 L=4 W=400 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MS2: about 175 uA into t4: the string's 70 uA and MF's share} 1040 730 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l550 lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l551 lab=rfp}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l552 lab=t4}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l553 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MF L=1 W=152 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MF: source follower, 9.5 x MR at about the same current density: t4 = rfs within tens of mV} 1240 730 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l560 lab=t4}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l561 lab=rfd}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l562 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l563 lab=t4}
C {sky130_fd_pr/res_high_po.sym} 1400 800 0 0 {name=RX W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
T {RX about 42 kOhm: I1 x RX = 0.62 V, PTAT, against V_EB} 1440 730 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l570 lab=rfs}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l571 lab=rfe}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l572 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1600 800 0 0 {name=QR model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {QR: one 3.4 x 3.4 pnp at about 15 uA, V_EB about 0.75 V, -1.8 mV/K} 1640 730 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l580 lab=rfe}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l581 lab=vss}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l582 lab=vss}
T {bank: unit MIM 5.5 x 5.5 um = 63.9 fF each side (32 fF differential; 58 fF left band 15 at 2.934 GHz, above 2.92), MF = 1, 2, 4, 8 for b0..b3; switch W=16 nf=4 L=0.15 per unit (W=8 let the swing fall to 0.61 V at band 15; W=24 cost band 0 about 2.5 % in frequency from its off-state junctions), mult = 1, 2, 4, 8; pull-downs W=1 L=0.15 hold the inner nodes at vss when the bit is 1} 0 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 950 0 0 {name=C30 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 920 0 0 {name=l144 lab=outp}
C {devices/lab_pin.sym} 0 980 0 0 {name=l145 lab=ba0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 950 0 0 {name=C40 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 920 0 0 {name=l146 lab=outn}
C {devices/lab_pin.sym} 150 980 0 0 {name=l147 lab=bb0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 950 0 0 {name=C31 model=cap_mim_m3_1 W=5.5 L=5.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 920 0 0 {name=l148 lab=outp}
C {devices/lab_pin.sym} 300 980 0 0 {name=l149 lab=ba1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 950 0 0 {name=C41 model=cap_mim_m3_1 W=5.5 L=5.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 450 920 0 0 {name=l150 lab=outn}
C {devices/lab_pin.sym} 450 980 0 0 {name=l151 lab=bb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 950 0 0 {name=C32 model=cap_mim_m3_1 W=5.5 L=5.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 920 0 0 {name=l152 lab=outp}
C {devices/lab_pin.sym} 600 980 0 0 {name=l153 lab=ba2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 950 0 0 {name=C42 model=cap_mim_m3_1 W=5.5 L=5.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 750 920 0 0 {name=l154 lab=outn}
C {devices/lab_pin.sym} 750 980 0 0 {name=l155 lab=bb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 950 0 0 {name=C33 model=cap_mim_m3_1 W=5.5 L=5.5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 920 0 0 {name=l156 lab=outp}
C {devices/lab_pin.sym} 900 980 0 0 {name=l157 lab=ba3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 950 0 0 {name=C43 model=cap_mim_m3_1 W=5.5 L=5.5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 920 0 0 {name=l158 lab=outn}
C {devices/lab_pin.sym} 1050 980 0 0 {name=l159 lab=bb3}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=M30 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b0 switch} 40 1100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l160 lab=ba0}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l161 lab=b0}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l162 lab=bb0}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1150 0 0 {name=M31 L=0.15 W=16 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b1 switch} 340 1100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l164 lab=ba1}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l165 lab=b1}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l166 lab=bb1}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=M32 L=0.15 W=16 nf=4 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b2 switch} 640 1100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l168 lab=ba2}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l169 lab=b2}
C {devices/lab_pin.sym} 620 1180 0 0 {name=l170 lab=bb2}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1150 0 0 {name=M33 L=0.15 W=16 nf=4 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {b3 switch} 940 1100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 1120 0 0 {name=l172 lab=ba3}
C {devices/lab_pin.sym} 880 1150 0 0 {name=l173 lab=b3}
C {devices/lab_pin.sym} 920 1180 0 0 {name=l174 lab=bb3}
C {devices/lab_pin.sym} 920 1150 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-downs, 8 alike: W=1 L=0.15, low DC impedance, small junction} 40 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l176 lab=ba0}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l177 lab=b0}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 1350 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 1320 0 0 {name=l180 lab=bb0}
C {devices/lab_pin.sym} 130 1350 0 0 {name=l181 lab=b0}
C {devices/lab_pin.sym} 170 1380 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 170 1350 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1350 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l184 lab=ba1}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l185 lab=b1}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 1350 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1320 0 0 {name=l188 lab=bb1}
C {devices/lab_pin.sym} 430 1350 0 0 {name=l189 lab=b1}
C {devices/lab_pin.sym} 470 1380 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 470 1350 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l192 lab=ba2}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l193 lab=b2}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 1350 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1320 0 0 {name=l196 lab=bb2}
C {devices/lab_pin.sym} 730 1350 0 0 {name=l197 lab=b2}
C {devices/lab_pin.sym} 770 1380 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 770 1350 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1350 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1320 0 0 {name=l200 lab=ba3}
C {devices/lab_pin.sym} 880 1350 0 0 {name=l201 lab=b3}
C {devices/lab_pin.sym} 920 1380 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 920 1350 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1350 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 1320 0 0 {name=l204 lab=bb3}
C {devices/lab_pin.sym} 1030 1350 0 0 {name=l205 lab=b3}
C {devices/lab_pin.sym} 1070 1380 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1070 1350 0 0 {name=l207 lab=vss}
T {off-state bias, 8 alike: res_high_po W=0.35 L=100 (about 100 kOhm) from each inner node to ct, so an open cell's nodes sit at the tank's common mode (switch V_GS about -0.7 V, junctions reversed) instead of floating; costs 7 uA from ct per closed cell node and under 1% of tank Q} 0 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1550 0 0 {name=R30 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1520 0 0 {name=l212 lab=ba0}
C {devices/lab_pin.sym} 0 1580 0 0 {name=l213 lab=ct}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 1550 0 0 {name=R40 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 1520 0 0 {name=l215 lab=bb0}
C {devices/lab_pin.sym} 150 1580 0 0 {name=l216 lab=ct}
C {devices/lab_pin.sym} 130 1550 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1550 0 0 {name=R31 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1520 0 0 {name=l218 lab=ba1}
C {devices/lab_pin.sym} 300 1580 0 0 {name=l219 lab=ct}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 1550 0 0 {name=R41 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 1520 0 0 {name=l221 lab=bb1}
C {devices/lab_pin.sym} 450 1580 0 0 {name=l222 lab=ct}
C {devices/lab_pin.sym} 430 1550 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1550 0 0 {name=R32 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1520 0 0 {name=l224 lab=ba2}
C {devices/lab_pin.sym} 600 1580 0 0 {name=l225 lab=ct}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 1550 0 0 {name=R42 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 1520 0 0 {name=l227 lab=bb2}
C {devices/lab_pin.sym} 750 1580 0 0 {name=l228 lab=ct}
C {devices/lab_pin.sym} 730 1550 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1550 0 0 {name=R33 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1520 0 0 {name=l230 lab=ba3}
C {devices/lab_pin.sym} 900 1580 0 0 {name=l231 lab=ct}
C {devices/lab_pin.sym} 880 1550 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 1550 0 0 {name=R43 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 1520 0 0 {name=l233 lab=bb3}
C {devices/lab_pin.sym} 1050 1580 0 0 {name=l234 lab=ct}
C {devices/lab_pin.sym} 1030 1550 0 0 {name=l235 lab=vss}
