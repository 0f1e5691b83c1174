v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: two TSPC rising-edge flops (D high) with a NAND reset and a delay; rst forces up and dn low.
Flop: X (ux/dx) precharges while its clock is low and r = 0; Y (uy/dy) falls on the clock edge; r pulls X low,
then Y high through MU7/MD7. Outputs: up = INV(TG(Y)), upb = INV(INV(Y)); the always-on TG matches one inverter.
Reset: r = NAND(NAND(ui, di), rstb); the loop ui, n1, r, X, Y (five transitions) is the delay: about 152 ps at tt, 193 at slow, 198 at slow and cold, 115 at fast (gate delays spread 1.65x over the corners, the 150 to 200 ps window 1.33x: sized for at most 200 ps at slow).} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=vss}
T {UP flop (clock = ref)} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MU1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.5: precharges X in ref's 5 ns low half; off in reset} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=r}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ua}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MU2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.5: series with MU1; small so ref's edge kicks floating X less above vdd} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=ua}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=refc}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=ux}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MU3 L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=5.2: pulls X low in the reset loop (about 12 um of gate); the loop sized for a reset of at most 200 ps at slow} 60 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=ux}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=r}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MU4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: precharges Y while ref is low (slow is fine)} 460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=refc}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=uy}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MU7 L=0.15 W=7.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=7.75: pulls Y high (~20 fF) when X falls: reset loop, also holds up low} 460 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=ux}
C {devices/lab_pin.sym} 420 230 0 0 {name=l19 lab=uy}
C {devices/lab_pin.sym} 420 200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MU5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=6: discharges Y on the ref edge; wide so that Y is settled low when the reset comes, else the flop set later resets sooner and the net width grows faster than the skew (S-1)} 460 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 0 {name=l21 lab=uy}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=refc}
C {devices/lab_pin.sym} 420 430 0 0 {name=l23 lab=ub}
C {devices/lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MU6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=4: series with MU5, gated by X; wider loads X in the reset loop} 460 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l25 lab=ub}
C {devices/lab_pin.sym} 380 600 0 0 {name=l26 lab=ux}
C {devices/lab_pin.sym} 420 630 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MU8 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=6: ui rises fast on Y falling: reset loop and upb timing (10 um load)} 860 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=uy}
C {devices/lab_pin.sym} 820 30 0 0 {name=l31 lab=ui}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MU9 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.5: ui inverter nfet, half the pfet} 860 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=ui}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=uy}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MU10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=4: upb driver, 15 fF: full swing well inside a 150 ps pulse (linear gain)} 1260 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 lab=ui}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l39 lab=upb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MU11 L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2.6: upb pull-down: upb falls with up rising (skew)} 1260 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l41 lab=upb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=ui}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MU12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2: always-on pass gate, delay of one inverter (matches ui + upb path)} 1660 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l45 lab=uy}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l47 lab=ut}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MU13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=2: pass gate pfet half, passes the high level} 1660 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l49 lab=uy}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l51 lab=ut}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MU14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=4: up driver, 15 fF: full swing well inside a 150 ps pulse (linear gain)} 2060 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l54 lab=ut}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l55 lab=up}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MU15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2: up pull-down, half the pfet} 2060 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l57 lab=up}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l58 lab=ut}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l60 lab=vss}
T {DN flop (clock = fb), a copy of the UP flop} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MD1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MU1} 60 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 lab=r}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l63 lab=da}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MU2} 60 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l65 lab=da}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=fbc}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l67 lab=dx}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MD3 L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MU3} 60 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l69 lab=dx}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l70 lab=r}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MU4} 460 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 970 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l74 lab=fbc}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l75 lab=dy}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MD7 L=0.15 W=7.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MU7} 460 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l78 lab=dx}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l79 lab=dy}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MD5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MU5} 460 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l81 lab=dy}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l82 lab=fbc}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l83 lab=db}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MD6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MU6} 460 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l85 lab=db}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l86 lab=dx}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MD8 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MU8} 860 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 970 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l90 lab=dy}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l91 lab=di}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MD9 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MU9} 860 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l93 lab=di}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l94 lab=dy}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MD10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MU10 (dnb driver)} 1260 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l98 lab=di}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l99 lab=dnb}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MD11 L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MU11} 1260 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l101 lab=dnb}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l102 lab=di}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MD12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MU12} 1660 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l105 lab=dy}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l107 lab=dt}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MD13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MU13} 1660 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l109 lab=dy}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l111 lab=dt}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MD14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MU14 (dn driver)} 2060 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l114 lab=dt}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l115 lab=dn}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MD15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MU15} 2060 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l117 lab=dn}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 lab=dt}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l120 lab=vss}
T {Reset: n1 = NAND(ui, di), r = NAND(n1, rstb): the loop ui-n1-r-X-Y-ui sets the pulse} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: NAND pull-up (ends the pulse, not timed)} 60 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l122 lab=ui}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l123 lab=n1}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: as MR1, symmetric inputs} 460 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l126 lab=di}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l127 lab=n1}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MR3 L=0.15 W=4.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=4.25: NAND series pull-down, n1 fall is in the reset loop (sets the width)} 60 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l129 lab=n1}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l130 lab=ui}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l131 lab=m1}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MR4 L=0.15 W=4.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=4.25: second series nfet, as MR3} 60 2380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l133 lab=m1}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l134 lab=di}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=MR9 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=8: raises r (about 11 um of gate) when n1 falls: reset loop, wider to keep the reset under 200 ps at slow with MU3 / MU6 wider} 1660 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l154 lab=n1}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l155 lab=r}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MR10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: raises r on rst (static hold, not timed)} 2060 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l158 lab=rstb}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l159 lab=r}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2200 0 0 {name=MR11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2: series pull-down, releases X precharge after the pulse} 1660 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l161 lab=r}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l162 lab=n1}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l163 lab=m2}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MR12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2: second series nfet, gated by rstb} 1660 2380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l165 lab=m2}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l166 lab=rstb}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2000 0 0 {name=MR13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: rst inverter, static control} 2460 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1970 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l170 lab=rst}
C {devices/lab_pin.sym} 2420 2030 0 0 {name=l171 lab=rstb}
C {devices/lab_pin.sym} 2420 2000 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2200 0 0 {name=MR14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.5: rst inverter nfet} 2460 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 2170 0 0 {name=l173 lab=rstb}
C {devices/lab_pin.sym} 2380 2200 0 0 {name=l174 lab=rst}
C {devices/lab_pin.sym} 2420 2230 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2420 2200 0 0 {name=l176 lab=vss}
T {Input buffers: ref and fb each through the same two inverters, so both flops are clocked by edges of one shape and one strength, and the zero-charge skew hangs on the inputs' edges only through the first inverter (its delay still grows with its input's ramp, so div16's fb driver is sized for a fast edge too; doc/failures/pump-static-phase.md)} -400 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -1200 0 0 {name=MIR1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=5 against 2: threshold near vdd/2 (ref_vm in doc/runs/pfd-inputs.txt); strong against its load, because an inverter's delay grows with its input's ramp time, the less the lighter its load (ramp_growth_ps in the same record)} -360 -1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -1230 0 0 {name=lir1S lab=vdd}
C {devices/lab_pin.sym} -420 -1200 0 0 {name=lir1G lab=ref}
C {devices/lab_pin.sym} -380 -1170 0 0 {name=lir1D lab=refi}
C {devices/lab_pin.sym} -380 -1200 0 0 {name=lir1B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -1000 0 0 {name=MIR2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2: as MIR1, and for threshold matching between the two inputs} -360 -1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -1030 0 0 {name=lir2D lab=refi}
C {devices/lab_pin.sym} -420 -1000 0 0 {name=lir2G lab=ref}
C {devices/lab_pin.sym} -380 -970 0 0 {name=lir2S lab=vss}
C {devices/lab_pin.sym} -380 -1000 0 0 {name=lir2B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MIR3 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=3.5: drives the flop's clock gates (4.5 um) with a sharp edge} 40 -1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=lir3S lab=vdd}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=lir3G lab=refi}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=lir3D lab=refc}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=lir3B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MIR4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.5: as MIR3} 40 -1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=lir4D lab=refc}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=lir4G lab=refi}
C {devices/lab_pin.sym} 20 -970 0 0 {name=lir4S lab=vss}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=lir4B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1200 0 0 {name=MIF1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MIR1} 840 -1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -1230 0 0 {name=lif1S lab=vdd}
C {devices/lab_pin.sym} 780 -1200 0 0 {name=lif1G lab=fb}
C {devices/lab_pin.sym} 820 -1170 0 0 {name=lif1D lab=fbi}
C {devices/lab_pin.sym} 820 -1200 0 0 {name=lif1B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1000 0 0 {name=MIF2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MIR2} 840 -1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -1030 0 0 {name=lif2D lab=fbi}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=lif2G lab=fb}
C {devices/lab_pin.sym} 820 -970 0 0 {name=lif2S lab=vss}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=lif2B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=MIF3 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MIR3} 1240 -1260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -1230 0 0 {name=lif3S lab=vdd}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=lif3G lab=fbi}
C {devices/lab_pin.sym} 1220 -1170 0 0 {name=lif3D lab=fbc}
C {devices/lab_pin.sym} 1220 -1200 0 0 {name=lif3B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1000 0 0 {name=MIF4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MIR4} 1240 -1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -1030 0 0 {name=lif4D lab=fbc}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=lif4G lab=fbi}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=lif4S lab=vss}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=lif4B lab=vss}
