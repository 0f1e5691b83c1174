v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: passive loop filter. R1 + C1 in series from vtune to vss, C2 shunt (architecture, lpf row and Loop design; DR-2).} -300 -260 0 0 0.3 0.3 {}
T {C2 here is 0.35 pF: the vco adds its own 0.23 to 0.65 pF on vtune (varactor and well, benches/blocks/vco_cvtune.py), so C2 in all is 0.58 to 1.0 pF and C1/C2 stays near 30 (30 to 52).} -300 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=1.41 L=154.9 model=res_high_po spiceprefix=X mult=1}
T {R1 = 36.0 kOhm: W=1.41 (the 1p41 width shared with the bias block's R_rep), L=154.9 from the kit model (325 ohm/sq body on L+0.247 plus the 221 ohm head)} 40 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 lab=vtune}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 lab=nz}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C1 model=cap_mim_m3_1 W=29.55 L=29.55 MF=17 spiceprefix=X}
T {C1 = 30.0 pF: 17 units of 29.55 x 29.55 um (the kit's MIM is at most 30 um a side; 2 fF/um2 on (W+0.15)(L+0.15)); top plate c0 on the zero node, bottom plate (met3) on vss} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 lab=nz}
C {devices/lab_pin.sym} 0 90 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C2 model=cap_mim_m3_1 W=12.86 L=12.86 MF=1 spiceprefix=X}
T {C2 = 0.35 pF: one 12.86 x 12.86 um unit (0.350 pF at tt from the kit model, benches/blocks/lpf_check.py, doc/runs/lpf-tt.txt); with the vco's 0.23 to 0.65 pF on vtune C1/C2 is 30 to 52: the loop reads 2.17 to 3.39 MHz and at most 0.87 dB over the reachable bands at tt, slow and fast (model/linear.py, doc/runs/model-CORNER-linear.txt); top plate on vtune, bottom plate on vss} 340 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l6 lab=vtune}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l7 lab=vss}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=vtune}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=vss}
