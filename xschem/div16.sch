v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div16: four TSPC divide-by-2 stages (9T flop, its inverted output q fed back as D), each clocked by the last one's q.
c1 = NOR(clk, rs), rs = NOT rstb: in reset c1 is held low, every y precharges high, and the rs nfets pull every q low
with no fight (p4 is off), so fb = 0. On rstb = 1 the first falling edge of clk starts the count.
Stage 1 runs at the input rate (2.08 GHz at slow with the 30% margin); stages 2 to 4 are smaller (half the rate each).} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=rstb}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=fb}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
T {Input: rs = NOT rstb; c1 = NOR(clk, rs)} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: rstb inverter, static control} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rstb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=rs}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.5: rstb inverter nfet} 60 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=rs}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=rstb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MC1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=4: NOR series pfet (rs, outer): c1 rises in < 1/4 period at 2 GHz} 460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=rs}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=na}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MC2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=4: NOR series pfet (clk, next to c1 for speed)} 460 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 0 {name=l13 lab=na}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 lab=c1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MC3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.5: NOR nfet (clk), pulls c1 low, ~7 fF of stage-1 clock gates} 460 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 0 {name=l17 lab=c1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 420 430 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MC4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.5: NOR nfet (rs) holds c1 low in reset, static} 460 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l21 lab=c1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l22 lab=rs}
C {devices/lab_pin.sym} 420 630 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l24 lab=vss}
T {Output buffer: fb = q4 through two inverters (drives the pfd's fb + 10 fF wire)} 800 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MO1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.5: still a light load on the dynamic q4, and a fan-out of 4 into MO3} 860 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=q4}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=fbi}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MO2 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.75: half the pfet} 860 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 0 {name=l29 lab=fbi}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 lab=q4}
C {devices/lab_pin.sym} 820 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MO3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=6: fb driver into the 20 fF route and the pfd's input buffer (about 12 fF). At W=2 fb rose in 172 / 190 / 214 ps (10-90 %) at fast / tt / slow (doc/runs/div16-fb-edge-base.txt), and the detector's zero-charge skew hung on that edge; at W=6 it rises in 70 / 84 / 102 ps (fb_rise_ps in doc/runs/pump-fbdiv16-*.txt)} 1260 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 lab=fbi}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l35 lab=fb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MO4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=3: half the pfet} 1260 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=fb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=fbi}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {Stage 1: clock c1 (input rate), output q1} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=2: D pfet; series pair precharges x1 in half a 2 GHz period} 60 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l42 lab=q1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l43 lab=a1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=2: clock pfet of the input latch, as M11} 60 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l45 lab=a1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l46 lab=c1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l47 lab=x1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1: D nfet pulls x1 low (one device, not stacked)} 60 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l49 lab=x1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l50 lab=q1}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.5: precharges y1 while c1 is low} 460 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 970 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l54 lab=c1}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l55 lab=y1}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2: evaluates y1 (gate x1), series with M16} 460 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l57 lab=y1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l58 lab=x1}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l59 lab=b1}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=2: clock nfet of the y1 stack} 460 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l61 lab=b1}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l62 lab=c1}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=2: raises q1 (stage-2 clock, ~6 fF) when y1 falls} 860 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 970 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l66 lab=y1}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l67 lab=q1}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.5: clock nfet of the q1 stack} 860 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l69 lab=q1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l70 lab=c1}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l71 lab=d1}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.5: y1 nfet of the q1 stack} 860 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l73 lab=d1}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l74 lab=y1}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M1R L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.5: reset, holds q1 low (static, no fight)} 860 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l77 lab=q1}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l78 lab=rs}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l80 lab=vss}
T {Stage 2: clock q1 (half rate), output q2; about 0.7 of stage 1} 1600 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.5: D pfet, half rate} 1660 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l82 lab=q2}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l83 lab=a2}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M22 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.5: clock pfet, as M21} 1660 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l85 lab=a2}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l86 lab=q1}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l87 lab=x2}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=M23 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.7: D nfet} 1660 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l89 lab=x2}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l90 lab=q2}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: precharges y2} 2060 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l94 lab=q1}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l95 lab=y2}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.5: evaluates y2 (gate x2)} 2060 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l97 lab=y2}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l98 lab=x2}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l99 lab=b2}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1.5: clock nfet of the y2 stack} 2060 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l101 lab=b2}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l102 lab=q1}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1.5: raises q2 (stage-3 clock)} 2460 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l106 lab=y2}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l107 lab=q2}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1: clock nfet of the q2 stack} 2460 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l109 lab=q2}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l110 lab=q1}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l111 lab=d2}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1: y2 nfet of the q2 stack} 2460 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1370 0 0 {name=l113 lab=d2}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l114 lab=y2}
C {devices/lab_pin.sym} 2420 1430 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=M2R L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.5: reset, holds q2 low} 2460 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l117 lab=q2}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l118 lab=rs}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l120 lab=vss}
T {Stage 3: clock q2 (quarter rate), output q3; small devices} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: D pfet, quarter rate} 60 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l122 lab=q3}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l123 lab=a3}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: clock pfet} 60 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l125 lab=a3}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l126 lab=q2}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l127 lab=x3}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.5: D nfet} 60 2380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l129 lab=x3}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l130 lab=q3}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=M34 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.7: precharges y3} 460 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l134 lab=q2}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l135 lab=y3}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1: evaluates y3} 460 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l137 lab=y3}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l138 lab=x3}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l139 lab=b3}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1: clock nfet of the y3 stack} 460 2380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l141 lab=b3}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l142 lab=q2}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: raises q3 (stage-4 clock)} 860 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l146 lab=y3}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l147 lab=q3}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=M38 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.7: clock nfet of the q3 stack} 860 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l149 lab=q3}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l150 lab=q2}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l151 lab=d3}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=M39 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.7: y3 nfet of the q3 stack} 860 2380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l153 lab=d3}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l154 lab=y3}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2600 0 0 {name=M3R L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.5: reset, holds q3 low} 860 2580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 2570 0 0 {name=l157 lab=q3}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l158 lab=rs}
C {devices/lab_pin.sym} 820 2630 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l160 lab=vss}
T {Stage 4: clock q3 (eighth rate), output q4; as stage 3} 1600 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: as M31} 1660 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l162 lab=q4}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l163 lab=a4}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2200 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: as M32} 1660 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l165 lab=a4}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l166 lab=q3}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l167 lab=x4}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.5: as M33} 1660 2380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l169 lab=x4}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l170 lab=q4}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=M44 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=0.7: as M34} 2060 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l174 lab=q3}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l175 lab=y4}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2200 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1: as M35} 2060 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2170 0 0 {name=l177 lab=y4}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l178 lab=x4}
C {devices/lab_pin.sym} 2020 2230 0 0 {name=l179 lab=b4}
C {devices/lab_pin.sym} 2020 2200 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1: as M36} 2060 2380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2370 0 0 {name=l181 lab=b4}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l182 lab=q3}
C {devices/lab_pin.sym} 2020 2430 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2020 2400 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2000 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=1: raises q4 (output buffer + own D)} 2460 1980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1970 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l186 lab=y4}
C {devices/lab_pin.sym} 2420 2030 0 0 {name=l187 lab=q4}
C {devices/lab_pin.sym} 2420 2000 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2200 0 0 {name=M48 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.7: as M38} 2460 2180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 2170 0 0 {name=l189 lab=q4}
C {devices/lab_pin.sym} 2380 2200 0 0 {name=l190 lab=q3}
C {devices/lab_pin.sym} 2420 2230 0 0 {name=l191 lab=d4}
C {devices/lab_pin.sym} 2420 2200 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=M49 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.7: as M39} 2460 2380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 2370 0 0 {name=l193 lab=d4}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l194 lab=y4}
C {devices/lab_pin.sym} 2420 2430 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2420 2400 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2600 0 0 {name=M4R L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=0.5: reset, holds q4 (so fb) low} 2460 2580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 2570 0 0 {name=l197 lab=q4}
C {devices/lab_pin.sym} 2380 2600 0 0 {name=l198 lab=rs}
C {devices/lab_pin.sym} 2420 2630 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2420 2600 0 0 {name=l200 lab=vss}
