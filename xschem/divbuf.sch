v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divbuf: CML divide-by-2 (master-slave latches, AC-coupled clock pair, replica bias) and four CML-to-CMOS buffers.
Quadrature: ph0 = master q, ph90 = slave q, ph180 = master qb, ph270 = slave qb (each buffer inverts three times, so its input is the opposite side).
Each buffer: AC coupling into a resistor-self-biased inverter (trip point centred, duty near 50%), two inverters, tap inverter.
en = 0: ib mirror gate pulled to vss (all tails off), replica cut, every buffer's x pulled low, so every phase output sits at vdd and fbclk at 0.} -400 -1400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -1100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -1060 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -1020 0 0 {name=p3 lab=ph0}
C {devices/opin.sym} -600 -980 0 0 {name=p4 lab=ph90}
C {devices/opin.sym} -600 -940 0 0 {name=p5 lab=ph180}
C {devices/opin.sym} -600 -900 0 0 {name=p6 lab=ph270}
C {devices/opin.sym} -600 -860 0 0 {name=p7 lab=fbclk}
C {devices/ipin.sym} -600 -820 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -600 -780 0 0 {name=p9 lab=ib}
C {devices/iopin.sym} -600 -740 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -700 0 0 {name=p11 lab=vss}
T {--- bias and enable ---} 0 -1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MIB L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MIB unit diode 10/0.5: 100 uA (10 uA/um) puts ib near 0.82 V; L=0.5 so the tails' copies hold their current} 40 -1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l_mib_d lab=ib}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l_mib_g lab=ib}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l_mib_s lab=vss}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l_mib_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MEN 1/0.15: en=0 sinks the 100 uA at ~0.1 V, below Vt, so every tail is off} 440 -1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -1030 0 0 {name=l_men_d lab=ib}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l_men_g lab=enb}
C {devices/lab_pin.sym} 420 -970 0 0 {name=l_men_s lab=vss}
C {devices/lab_pin.sym} 420 -1000 0 0 {name=l_men_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MPE/MNE en inverter, minimum-ish: enb is static} 840 -1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -1030 0 0 {name=l_mpe_s lab=vdd}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l_mpe_g lab=en}
C {devices/lab_pin.sym} 820 -970 0 0 {name=l_mpe_d lab=enb}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l_mpe_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -800 0 0 {name=MNE L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -830 0 0 {name=l_mne_d lab=enb}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l_mne_g lab=en}
C {devices/lab_pin.sym} 820 -770 0 0 {name=l_mne_s lab=vss}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l_mne_b lab=vss}
T {--- clock bias replica: vcb = Vgs of a clock-device replica at the clock pair's current density + a tail-drop replica (RBOT); ~1.2 V, not 1.0 V, since the kit's nfet needs ~0.85 V Vgs at 25 uA/um ---} 1200 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MPR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MPR 2/0.15 switch: cuts the replica's ~55 uA when en=0; small drop next to RTOP's 0.6 V} 1240 -1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -1030 0 0 {name=l_mpr_s lab=vdd}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l_mpr_g lab=enb}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=l_mpr_d lab=rt}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l_mpr_b lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1600 -1000 0 0 {name=RTOP W=0.35 L=10.8 model=res_high_po spiceprefix=X mult=1}
T {RTOP 0.35x10.8 (~10 kOhm): ~55 uA into the replica from ~0.6 V headroom} 1640 -1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 -1030 0 0 {name=l_rtop_p lab=rt}
C {devices/lab_pin.sym} 1600 -970 0 0 {name=l_rtop_m lab=vcb}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l_rtop_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1000 0 0 {name=MRC L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MRC 2/0.15 diode: clock-device replica at ~25 uA/um, the density of a 12 um clock device at its 0.3 mA balance share} 2040 -1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -1030 0 0 {name=l_mrc_d lab=vcb}
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l_mrc_g lab=vcb}
C {devices/lab_pin.sym} 2020 -970 0 0 {name=l_mrc_s lab=vr}
C {devices/lab_pin.sym} 2020 -1000 0 0 {name=l_mrc_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -1000 0 0 {name=RBOT W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
T {RBOT 0.35x6.5 (~6 kOhm): ~0.35 V, the drain voltage the tails need to stay saturated (Vdsat ~0.2 V)} 2440 -1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 -1030 0 0 {name=l_rbot_p lab=vr}
C {devices/lab_pin.sym} 2400 -970 0 0 {name=l_rbot_m lab=vss}
C {devices/lab_pin.sym} 2380 -1000 0 0 {name=l_rbot_b lab=vss}
T {--- clock AC coupling (DR-7) ---} 1200 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -700 0 0 {name=CP model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {CP 8.5x8.5 um MIM (~150 fF): tank to clock gate; ~83% of the tank swing reaches the gate (0.29 of 0.35 V); tank sees ~26 fF a side} 1240 -760 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -730 0 0 {name=l_cp_0 lab=inp}
C {devices/lab_pin.sym} 1200 -670 0 0 {name=l_cp_1 lab=ck}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -700 0 0 {name=CN model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -730 0 0 {name=l_cn_0 lab=inn}
C {devices/lab_pin.sym} 1600 -670 0 0 {name=l_cn_1 lab=ckb}
C {sky130_fd_pr/res_high_po.sym} 2000 -700 0 0 {name=RBP W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
T {RBP/RBN 0.35x32 (~30 kOhm): bias to vcb; with 150 fF the corner is ~35 MHz, far below 3.2 GHz} 2040 -760 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 -730 0 0 {name=l_rbp_p lab=vcb}
C {devices/lab_pin.sym} 2000 -670 0 0 {name=l_rbp_m lab=ck}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l_rbp_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -700 0 0 {name=RBN W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -730 0 0 {name=l_rbn_p lab=vcb}
C {devices/lab_pin.sym} 2400 -670 0 0 {name=l_rbn_m lab=ckb}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l_rbn_b lab=vss}
T {--- master latch (tracks when ck is high): q = mq, follows the slave's qb ---} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MTM L=0.5 W=10 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MTM 6 x MIB: 0.6 mA tail (1.2 mA for both latches, inside the 2 mA budget; lower density keeps the 3-high stack in 1.8 V)} 40 -490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l_mtm_d lab=tm}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l_mtm_g lab=ib}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l_mtm_s lab=vss}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l_mtm_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MC1 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MC1/MC2 12/0.15: 25 uA/um at balance (Vgs ~0.85 V), steers 0.6 mA with 0.3 V per side; ~20 fF gate behind the 150 fF coupling} 440 -490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l_mc1_d lab=ma}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l_mc1_g lab=ck}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l_mc1_s lab=tm}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l_mc1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MC2 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l_mc2_d lab=mh}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l_mc2_g lab=ckb}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l_mc2_s lab=tm}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l_mc2_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MD1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MD/MH 8/0.15: 75 uA/um at full current (Vgs ~1.0 V) so the source node stays ~0.6 V above the tail; switch fully with the 0.48 V swing} 1240 -490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l_md1_d lab=mqb}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l_md1_g lab=sqb}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l_md1_s lab=ma}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l_md1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MD2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l_md2_d lab=mq}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l_md2_g lab=sq}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l_md2_s lab=ma}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l_md2_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=MH1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l_mh1_d lab=mqb}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l_mh1_g lab=mq}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l_mh1_s lab=mh}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l_mh1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=MH2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l_mh2_d lab=mq}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l_mh2_g lab=mqb}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l_mh2_s lab=mh}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l_mh2_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 -400 0 0 {name=RM1 W=1.41 L=3.4 model=res_high_po spiceprefix=X mult=1}
T {RM/RS 1.41x3.4 (~0.8 kOhm): 0.6 mA gives ~0.48 V swing per side; with ~40 fF the output pole is ~30 ps, 1/5 of the half clock period} 2840 -490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2800 -430 0 0 {name=l_rm1_p lab=vdd}
C {devices/lab_pin.sym} 2800 -370 0 0 {name=l_rm1_m lab=mq}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l_rm1_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 -400 0 0 {name=RM2 W=1.41 L=3.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -430 0 0 {name=l_rm2_p lab=vdd}
C {devices/lab_pin.sym} 3200 -370 0 0 {name=l_rm2_m lab=mqb}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l_rm2_b lab=vss}
T {--- slave latch (tracks when ckb is high): q = sq, follows the master's q ---} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MTS L=0.5 W=10 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MTS: as MTM} 40 -190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l_mts_d lab=ts}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_mts_g lab=ib}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l_mts_s lab=vss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l_mts_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MC3 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MC3/MC4: as MC1/MC2, clocks swapped} 440 -190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l_mc3_d lab=sa}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l_mc3_g lab=ckb}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l_mc3_s lab=ts}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l_mc3_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MC4 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l_mc4_d lab=sh}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l_mc4_g lab=ck}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l_mc4_s lab=ts}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l_mc4_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MD3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MD3/MD4, MH3/MH4: as the master's} 1240 -190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l_md3_d lab=sqb}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l_md3_g lab=mq}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l_md3_s lab=sa}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l_md3_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MD4 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l_md4_d lab=sq}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l_md4_g lab=mqb}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l_md4_s lab=sa}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l_md4_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MH3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l_mh3_d lab=sqb}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l_mh3_g lab=sq}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l_mh3_s lab=sh}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l_mh3_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MH4 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l_mh4_d lab=sq}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l_mh4_g lab=sqb}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l_mh4_s lab=sh}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l_mh4_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 -100 0 0 {name=RS1 W=1.41 L=3.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -130 0 0 {name=l_rs1_p lab=vdd}
C {devices/lab_pin.sym} 2800 -70 0 0 {name=l_rs1_m lab=sq}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l_rs1_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 -100 0 0 {name=RS2 W=1.41 L=3.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -130 0 0 {name=l_rs2_p lab=vdd}
C {devices/lab_pin.sym} 3200 -70 0 0 {name=l_rs2_m lab=sqb}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l_rs2_b lab=vss}
T {--- buffer a: ph0 = master q (input mqb, three inversions); tap inverter drives fbclk ---} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=CCa model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {CC 8x8 um MIM (~130 fF): ~85% of the CML swing reaches inv1's ~20 fF gate} 40 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 220 0 0 {name=l_cca_0 lab=mqb}
C {devices/lab_pin.sym} 0 280 0 0 {name=l_cca_1 lab=xa}
C {sky130_fd_pr/res_xhigh_po.sym} 400 250 0 0 {name=RFa W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
T {RF 0.35x17.5 xhigh_po (~100 kOhm): self-biases inv1 at its trip point; high-pass corner (RF/(1+A) with CC) far below 1.6 GHz} 440 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 220 0 0 {name=l_rfa_p lab=xa}
C {devices/lab_pin.sym} 400 280 0 0 {name=l_rfa_m lab=ya}
C {devices/lab_pin.sym} 380 250 0 0 {name=l_rfa_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MXa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MX 0.42/0.15 minimum: en=0 holds x low against RF's 18 uA} 840 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 220 0 0 {name=l_mxa_d lab=xa}
C {devices/lab_pin.sym} 780 250 0 0 {name=l_mxa_g lab=enb}
C {devices/lab_pin.sym} 820 280 0 0 {name=l_mxa_s lab=vss}
C {devices/lab_pin.sym} 820 250 0 0 {name=l_mxa_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MP1a L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inv1 p8/n4.5 (n LVT): self-biased gain stage; wide so the kit's Vt mismatch moves its edge little (quadrature); LVT n like inv2 so trip points track; p/n 1.8 sets duty near 50%} 1240 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l_mp1a_s lab=vdd}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l_mp1a_g lab=xa}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l_mp1a_d lab=ya}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l_mp1a_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 250 0 0 {name=MN1a L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l_mn1a_d lab=ya}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l_mn1a_g lab=xa}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l_mn1a_s lab=vss}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l_mn1a_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=MP2a L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inv2 p4/n2 (n LVT): fan-out ~3.5 into inv3: fast enough that mismatch moves its delay little, slow enough that z's edge kicks ph0 < 1.95 V at fast} 2040 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l_mp2a_s lab=vdd}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l_mp2a_g lab=ya}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l_mp2a_d lab=za}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l_mp2a_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 250 0 0 {name=MN2a L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l_mn2a_d lab=za}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l_mn2a_g lab=ya}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l_mn2a_s lab=vss}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l_mn2a_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 250 0 0 {name=MP3a L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inv3 p16/n6 (n LVT): drives 40 fF + tap in ~45/35 ps; the LVT NMOS turns on early in z's rise and shortens the Cgd kick of ph0 above vdd} 2840 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2820 220 0 0 {name=l_mp3a_s lab=vdd}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l_mp3a_g lab=za}
C {devices/lab_pin.sym} 2820 280 0 0 {name=l_mp3a_d lab=ph0}
C {devices/lab_pin.sym} 2820 250 0 0 {name=l_mp3a_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 250 0 0 {name=MN3a L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l_mn3a_d lab=ph0}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l_mn3a_g lab=za}
C {devices/lab_pin.sym} 3220 280 0 0 {name=l_mn3a_s lab=vss}
C {devices/lab_pin.sym} 3220 250 0 0 {name=l_mn3a_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 250 0 0 {name=MP4a L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tap p1/n0.5 (n LVT, as inv3, against the Cgd kick): fbclk into div16's ~8 fF, small load on the phase} 3640 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3620 220 0 0 {name=l_mp4a_s lab=vdd}
C {devices/lab_pin.sym} 3580 250 0 0 {name=l_mp4a_g lab=ph0}
C {devices/lab_pin.sym} 3620 280 0 0 {name=l_mp4a_d lab=fbclk}
C {devices/lab_pin.sym} 3620 250 0 0 {name=l_mp4a_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 250 0 0 {name=MN4a L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 220 0 0 {name=l_mn4a_d lab=fbclk}
C {devices/lab_pin.sym} 3980 250 0 0 {name=l_mn4a_g lab=ph0}
C {devices/lab_pin.sym} 4020 280 0 0 {name=l_mn4a_s lab=vss}
C {devices/lab_pin.sym} 4020 250 0 0 {name=l_mn4a_b lab=vss}
T {--- buffer b: ph90 = slave q (input sqb); dummy tap with the fbclk-like load, as buffer a ---} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 550 0 0 {name=CCb model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 520 0 0 {name=l_ccb_0 lab=sqb}
C {devices/lab_pin.sym} 0 580 0 0 {name=l_ccb_1 lab=xb}
C {sky130_fd_pr/res_xhigh_po.sym} 400 550 0 0 {name=RFb W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 520 0 0 {name=l_rfb_p lab=xb}
C {devices/lab_pin.sym} 400 580 0 0 {name=l_rfb_m lab=yb}
C {devices/lab_pin.sym} 380 550 0 0 {name=l_rfb_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=MXb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 520 0 0 {name=l_mxb_d lab=xb}
C {devices/lab_pin.sym} 780 550 0 0 {name=l_mxb_g lab=enb}
C {devices/lab_pin.sym} 820 580 0 0 {name=l_mxb_s lab=vss}
C {devices/lab_pin.sym} 820 550 0 0 {name=l_mxb_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 550 0 0 {name=MP1b L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l_mp1b_s lab=vdd}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l_mp1b_g lab=xb}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l_mp1b_d lab=yb}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l_mp1b_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 550 0 0 {name=MN1b L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l_mn1b_d lab=yb}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l_mn1b_g lab=xb}
C {devices/lab_pin.sym} 1620 580 0 0 {name=l_mn1b_s lab=vss}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l_mn1b_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 550 0 0 {name=MP2b L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l_mp2b_s lab=vdd}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l_mp2b_g lab=yb}
C {devices/lab_pin.sym} 2020 580 0 0 {name=l_mp2b_d lab=zb}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l_mp2b_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 550 0 0 {name=MN2b L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 520 0 0 {name=l_mn2b_d lab=zb}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l_mn2b_g lab=yb}
C {devices/lab_pin.sym} 2420 580 0 0 {name=l_mn2b_s lab=vss}
C {devices/lab_pin.sym} 2420 550 0 0 {name=l_mn2b_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 550 0 0 {name=MP3b L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 520 0 0 {name=l_mp3b_s lab=vdd}
C {devices/lab_pin.sym} 2780 550 0 0 {name=l_mp3b_g lab=zb}
C {devices/lab_pin.sym} 2820 580 0 0 {name=l_mp3b_d lab=ph90}
C {devices/lab_pin.sym} 2820 550 0 0 {name=l_mp3b_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 550 0 0 {name=MN3b L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 520 0 0 {name=l_mn3b_d lab=ph90}
C {devices/lab_pin.sym} 3180 550 0 0 {name=l_mn3b_g lab=zb}
C {devices/lab_pin.sym} 3220 580 0 0 {name=l_mn3b_s lab=vss}
C {devices/lab_pin.sym} 3220 550 0 0 {name=l_mn3b_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 550 0 0 {name=MP4b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 520 0 0 {name=l_mp4b_s lab=vdd}
C {devices/lab_pin.sym} 3580 550 0 0 {name=l_mp4b_g lab=ph90}
C {devices/lab_pin.sym} 3620 580 0 0 {name=l_mp4b_d lab=tb}
C {devices/lab_pin.sym} 3620 550 0 0 {name=l_mp4b_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 550 0 0 {name=MN4b L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 520 0 0 {name=l_mn4b_d lab=tb}
C {devices/lab_pin.sym} 3980 550 0 0 {name=l_mn4b_g lab=ph90}
C {devices/lab_pin.sym} 4020 580 0 0 {name=l_mn4b_s lab=vss}
C {devices/lab_pin.sym} 4020 550 0 0 {name=l_mn4b_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 550 0 0 {name=CDb model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {CD 2x2 um MIM (~9 fF): stands for div16's first TSPC stage on the dummy tap} 4440 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4400 520 0 0 {name=l_cdb_0 lab=tb}
C {devices/lab_pin.sym} 4400 580 0 0 {name=l_cdb_1 lab=vss}
T {--- buffer c: ph180 = master qb (input mq) ---} 0 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=CCc model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 820 0 0 {name=l_ccc_0 lab=mq}
C {devices/lab_pin.sym} 0 880 0 0 {name=l_ccc_1 lab=xc}
C {sky130_fd_pr/res_xhigh_po.sym} 400 850 0 0 {name=RFc W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 820 0 0 {name=l_rfc_p lab=xc}
C {devices/lab_pin.sym} 400 880 0 0 {name=l_rfc_m lab=yc}
C {devices/lab_pin.sym} 380 850 0 0 {name=l_rfc_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=MXc L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 820 0 0 {name=l_mxc_d lab=xc}
C {devices/lab_pin.sym} 780 850 0 0 {name=l_mxc_g lab=enb}
C {devices/lab_pin.sym} 820 880 0 0 {name=l_mxc_s lab=vss}
C {devices/lab_pin.sym} 820 850 0 0 {name=l_mxc_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 850 0 0 {name=MP1c L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l_mp1c_s lab=vdd}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l_mp1c_g lab=xc}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l_mp1c_d lab=yc}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l_mp1c_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 850 0 0 {name=MN1c L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 820 0 0 {name=l_mn1c_d lab=yc}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l_mn1c_g lab=xc}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l_mn1c_s lab=vss}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l_mn1c_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 850 0 0 {name=MP2c L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 820 0 0 {name=l_mp2c_s lab=vdd}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l_mp2c_g lab=yc}
C {devices/lab_pin.sym} 2020 880 0 0 {name=l_mp2c_d lab=zc}
C {devices/lab_pin.sym} 2020 850 0 0 {name=l_mp2c_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 850 0 0 {name=MN2c L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 820 0 0 {name=l_mn2c_d lab=zc}
C {devices/lab_pin.sym} 2380 850 0 0 {name=l_mn2c_g lab=yc}
C {devices/lab_pin.sym} 2420 880 0 0 {name=l_mn2c_s lab=vss}
C {devices/lab_pin.sym} 2420 850 0 0 {name=l_mn2c_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 850 0 0 {name=MP3c L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 820 0 0 {name=l_mp3c_s lab=vdd}
C {devices/lab_pin.sym} 2780 850 0 0 {name=l_mp3c_g lab=zc}
C {devices/lab_pin.sym} 2820 880 0 0 {name=l_mp3c_d lab=ph180}
C {devices/lab_pin.sym} 2820 850 0 0 {name=l_mp3c_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 850 0 0 {name=MN3c L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 820 0 0 {name=l_mn3c_d lab=ph180}
C {devices/lab_pin.sym} 3180 850 0 0 {name=l_mn3c_g lab=zc}
C {devices/lab_pin.sym} 3220 880 0 0 {name=l_mn3c_s lab=vss}
C {devices/lab_pin.sym} 3220 850 0 0 {name=l_mn3c_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 850 0 0 {name=MP4c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 820 0 0 {name=l_mp4c_s lab=vdd}
C {devices/lab_pin.sym} 3580 850 0 0 {name=l_mp4c_g lab=ph180}
C {devices/lab_pin.sym} 3620 880 0 0 {name=l_mp4c_d lab=tc}
C {devices/lab_pin.sym} 3620 850 0 0 {name=l_mp4c_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 850 0 0 {name=MN4c L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 820 0 0 {name=l_mn4c_d lab=tc}
C {devices/lab_pin.sym} 3980 850 0 0 {name=l_mn4c_g lab=ph180}
C {devices/lab_pin.sym} 4020 880 0 0 {name=l_mn4c_s lab=vss}
C {devices/lab_pin.sym} 4020 850 0 0 {name=l_mn4c_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 850 0 0 {name=CDc model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 820 0 0 {name=l_cdc_0 lab=tc}
C {devices/lab_pin.sym} 4400 880 0 0 {name=l_cdc_1 lab=vss}
T {--- buffer d: ph270 = slave qb (input sq) ---} 0 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1150 0 0 {name=CCd model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l_ccd_0 lab=sq}
C {devices/lab_pin.sym} 0 1180 0 0 {name=l_ccd_1 lab=xd}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1150 0 0 {name=RFd W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l_rfd_p lab=xd}
C {devices/lab_pin.sym} 400 1180 0 0 {name=l_rfd_m lab=yd}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l_rfd_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1150 0 0 {name=MXd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l_mxd_d lab=xd}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l_mxd_g lab=enb}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l_mxd_s lab=vss}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l_mxd_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1150 0 0 {name=MP1d L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l_mp1d_s lab=vdd}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l_mp1d_g lab=xd}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l_mp1d_d lab=yd}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l_mp1d_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1150 0 0 {name=MN1d L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l_mn1d_d lab=yd}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l_mn1d_g lab=xd}
C {devices/lab_pin.sym} 1620 1180 0 0 {name=l_mn1d_s lab=vss}
C {devices/lab_pin.sym} 1620 1150 0 0 {name=l_mn1d_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1150 0 0 {name=MP2d L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1120 0 0 {name=l_mp2d_s lab=vdd}
C {devices/lab_pin.sym} 1980 1150 0 0 {name=l_mp2d_g lab=yd}
C {devices/lab_pin.sym} 2020 1180 0 0 {name=l_mp2d_d lab=zd}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l_mp2d_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1150 0 0 {name=MN2d L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1120 0 0 {name=l_mn2d_d lab=zd}
C {devices/lab_pin.sym} 2380 1150 0 0 {name=l_mn2d_g lab=yd}
C {devices/lab_pin.sym} 2420 1180 0 0 {name=l_mn2d_s lab=vss}
C {devices/lab_pin.sym} 2420 1150 0 0 {name=l_mn2d_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1150 0 0 {name=MP3d L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1120 0 0 {name=l_mp3d_s lab=vdd}
C {devices/lab_pin.sym} 2780 1150 0 0 {name=l_mp3d_g lab=zd}
C {devices/lab_pin.sym} 2820 1180 0 0 {name=l_mp3d_d lab=ph270}
C {devices/lab_pin.sym} 2820 1150 0 0 {name=l_mp3d_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1150 0 0 {name=MN3d L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 1120 0 0 {name=l_mn3d_d lab=ph270}
C {devices/lab_pin.sym} 3180 1150 0 0 {name=l_mn3d_g lab=zd}
C {devices/lab_pin.sym} 3220 1180 0 0 {name=l_mn3d_s lab=vss}
C {devices/lab_pin.sym} 3220 1150 0 0 {name=l_mn3d_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1150 0 0 {name=MP4d L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1120 0 0 {name=l_mp4d_s lab=vdd}
C {devices/lab_pin.sym} 3580 1150 0 0 {name=l_mp4d_g lab=ph270}
C {devices/lab_pin.sym} 3620 1180 0 0 {name=l_mp4d_d lab=td}
C {devices/lab_pin.sym} 3620 1150 0 0 {name=l_mp4d_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1150 0 0 {name=MN4d L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 1120 0 0 {name=l_mn4d_d lab=td}
C {devices/lab_pin.sym} 3980 1150 0 0 {name=l_mn4d_g lab=ph270}
C {devices/lab_pin.sym} 4020 1180 0 0 {name=l_mn4d_s lab=vss}
C {devices/lab_pin.sym} 4020 1150 0 0 {name=l_mn4d_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 1150 0 0 {name=CDd model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 1120 0 0 {name=l_cdd_0 lab=td}
C {devices/lab_pin.sym} 4400 1180 0 0 {name=l_cdd_1 lab=vss}
