v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: PTAT + CTAT current reference, 6.25 uA a unit.
PTAT loop (beta-multiplier form): pfet mirror M3/M4 over the nfet pair M1/M2 holds x = y, so Q1 (1x) and
Q2 (8x) carry equal currents and I_p = VT ln8 / R0. CTAT branch: M8 (same current density as M1) copies
x = V_EB1 onto R2, I_c = V_EB/R2. ib_cp and ib_div each sum a PTAT mirror (gate pg) and a CTAT mirror (gate pc); ib_vco is PTAT alone (see M6):
ib_cp = I_p/4 + I_c/4 = (V_EB + (R2/R0) VT ln8) / (4 R2), temperature-flat; all resistors res_high_po W=1.41 (R1's width
and kind), so ib_cp x R1 is set by V_EB, VT and resistor ratios (DR-2). en=0: pg, pc to vdd, ng to vss,
start-up held off: no current.} -200 -760 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -500 0 0 {name=p1 lab=en}
C {devices/opin.sym} -200 -460 0 0 {name=p2 lab=ib_vco}
C {devices/opin.sym} -200 -420 0 0 {name=p3 lab=ib_cp}
C {devices/opin.sym} -200 -380 0 0 {name=p4 lab=ib_div}
C {devices/iopin.sym} -200 -340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M3 L=4 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M3 = M4: 4 PTAT units each (unit lvt W=8 L=4 at ~1.9 uA: V_SG ~0.66 V leaves
M2 its V_DS at 1.71 V, -40 C; L=4 for supply rejection; 4 units for speed)} 140 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l3 lab=ng}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M4 L=4 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M4: diode of the PTAT mirror, as M3} 340 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l7 lab=pg}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -60 0 0 {name=M1 L=4 W=40 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M1 = M2: lvt 2 x W=40 L=4, weak inversion at 7.4 uA so ng = x + ~0.58 V
fits under vdd; long L keeps the x-y offset to ~1 mV (of 54 mV)} 140 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=M2 L=4 W=40 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M2: matched to M1} 340 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l13 lab=pg}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 100 100 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {Q1: one 3.4x3.4 pnp, V_EB ~0.73 V at 7.4 uA
(x is the CTAT voltage)} 140 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 70 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 80 100 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 120 130 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=R0 W=1.41 L=30.1 model=res_high_po spiceprefix=X mult=1}
T {R0 7.2 kOhm: VT ln8 / R0 = 7.4 uA PTAT; L set in simulation
(with R2) for a flat ib_cp x R1 over -40..125 C} 340 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 70 0 0 {name=l20 lab=y}
C {devices/lab_pin.sym} 300 130 0 0 {name=l21 lab=z}
C {devices/lab_pin.sym} 280 100 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 300 220 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
T {Q2: 8 units (ln8 = 2.08, common-centroid size)} 340 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 190 0 0 {name=l23 lab=z}
C {devices/lab_pin.sym} 280 220 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 320 250 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=R2 W=1.41 L=183.2 model=res_high_po spiceprefix=X mult=1}
T {R2 42.5 kOhm: V_EB/R2 = 17 uA CTAT; L scales ib_cp to 6.2 uA at tt} 640 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 70 0 0 {name=l26 lab=w}
C {devices/lab_pin.sym} 600 130 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -60 0 0 {name=M8 L=4 W=40 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M8: 4 x W=40 L=4, twice M1 for ~2.3 x M1's current, so V_GS8 ~ V_GS1
and w ~ x = V_EB1 (w = x - 7 mV at tt; a density error of 30% costs ~7 mV)} 640 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l29 lab=pc}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l30 lab=ng}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l31 lab=w}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M9 L=4 W=16 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M9: CTAT diode, 4 CTAT units (unit lvt W=16 L=4 at ~4.3 uA:
wider than the PTAT unit so M8 keeps its V_DS at 1.71 V, -40 C)} 640 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l78 lab=pc}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l79 lab=pc}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M5 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M5 + M5C ib_cp: 1 PTAT + 1 CTAT unit = 1.9 + 4.3 = 6.2 uA} 840 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l33 lab=pg}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l34 lab=ib_cp}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M6 L=4 W=8 nf=1 mult=26 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M6 ib_vco: 26 PTAT units = 49 uA at tt, PTAT alone (VT ln8 / R0): rises with temperature as the tank's loss does and sits 11 % above tt at slow (125 C, res high) instead of 12 % below, 6 % below at fast; with 8 PTAT + 8 CTAT units (flat, so 1/R) the mirror tail fell to 1.6 mA at slow (L-4)} 1040 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l37 lab=pg}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l38 lab=ib_vco}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M7 L=4 W=8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M7 + M7C ib_div: 16 + 16 units = 100 uA} 1240 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l41 lab=pg}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l42 lab=ib_div}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MI1/MI2: minimum inverter, en -> enb (static logic, no load)} 140 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -480 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 120 -420 0 0 {name=l46 lab=enb}
C {devices/lab_pin.sym} 120 -450 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -350 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -380 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=MEP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MEP: en=0 ties pg to vdd (all pfets off); minimum, only a switch} 340 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l53 lab=en}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l54 lab=pg}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -350 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MEN: en=0 ties ng to vss; minimum switch} 340 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l56 lab=ng}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l57 lab=enb}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -450 0 0 {name=MSP L=4 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MSP start-up sense: 8 PTAT units (15 uA) against MSN's 3.6 to 11 uA:
s goes high once the PTAT loop runs above 25 to 75% of nominal
(the PTAT loop has no stable state between zero and nominal)} 640 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l61 lab=pg}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l62 lab=s}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=MSN L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MSN: weak pull-down of s while en=1 (W=0.42 L=8: 3.6 to 11 uA;
L=20 was tried: its model conducts 120 uA at ss 125 C)} 640 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l64 lab=s}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l65 lab=en}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=MSD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MSD: en=0 holds s high (start-up off); minimum switch} 1040 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l69 lab=en}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l70 lab=s}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -450 0 0 {name=MSU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MSU start-up kick: while s is low, pushes current into ng
(M1 diode) so M2 pulls pg down; minimum size, off once s is high} 1240 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -480 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l73 lab=s}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l74 lab=ng}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -60 0 0 {name=M5C L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M5C: 1 CTAT unit (W=16 L=4, as M9)} 840 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l82 lab=pc}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l83 lab=ib_cp}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -60 0 0 {name=M7C L=4 W=16 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M7C: 16 CTAT units (W=16 L=4, as M9)} 1240 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l90 lab=pc}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l91 lab=ib_div}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MEC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MEC: en=0 ties pc to vdd (CTAT pfets off); minimum switch} 340 -650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l95 lab=pc}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l96 lab=vdd}
