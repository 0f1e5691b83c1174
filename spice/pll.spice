* pll: the loop's top level, hand-written (not a cell). N = 2 x 16 = 32; 100 MHz in, 3.2 GHz tank, 1.6 GHz phases.
* Blocks are the leaf cells of xschem/ (netlisted into build/netlist/) and the coil model (spice/coil.spice).
* Three subcircuits: pll_tank (bias, vco, coil, divbuf, div16 and the loop filter that holds vtune: the loaded tank and
* the dividers, which the lock bench also runs open-loop to calibrate its hand-over), pll_pd (pfd and cp, with a 0 V
* source measuring the pump's current) and pll (pll_tank with pll_pd closing the loop).
* Wire loads of undrawn blocks, from the floorplan lengths below at 0.1 fF/um (at least 5 fF a net):
*   ref 150 um, fb 200 um, fbclk 150 um, up/upb/dn/dnb 50 um, vtune 100 um, ib_* 150 um, ph* 100 um;
*   controls (band, code, enables) are static levels and carry none; tank nets 20 fF each for the route
*   to divbuf, plus 2 fF each as tank nets.
* pfd's rst is driven by hold: while the band search holds vtune the detector is held reset.

.subckt pll_tank ph0 ph90 ph180 ph270 fb b3 b2 b1 b0 sb en_bias en_vco rstb_div vtune ib_cp vdd vss
xbias en_bias ib_vco ib_cp ib_div vdd vss bias
xvco outp outn ct vtune b3 b2 b1 b0 sb en_vco ib_vco vdd vss vco
xcoil outp outn ct coil
xdivbuf outp outn ph0 ph90 ph180 ph270 fbclk en_vco ib_div vdd vss divbuf
xdiv16 fbclk rstb_div fb vdd vss div16
xlpf vtune vss lpf
Cw_fb fb vss 20f
Cw_fbclk fbclk vss 15f
Cw_ibvco ib_vco vss 15f
Cw_ibdiv ib_div vss 15f
Cw_ph0 ph0 vss 10f
Cw_ph90 ph90 vss 10f
Cw_ph180 ph180 vss 10f
Cw_ph270 ph270 vss 10f
Cw_outp outp vss 22f
Cw_outn outn vss 22f
.ends pll_tank

* pll_pd: the detector and the pump as the loop wires them; the lock bench also runs it alone (hand-over skew,
* settling run). Vicp (0 V) sits between the pump's output and vtune, so that i(Vicp) is the pump's current into
* vtune (positive: charge into vtune, the vco speeds up). The pump's comparators sense vtune on the same net.
.subckt pll_pd ref fb icp4 icp3 icp2 icp1 icp0 hold cp_en ib_cp vtune vt_hi vt_lo vdd vss
xpfd ref fb hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 hold cp_en ib_cp cpo vt_hi vt_lo vdd vss cp
Vicp cpo vtune 0
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
.ends pll_pd

.subckt pll ref ph0 ph90 ph180 ph270 fb b3 b2 b1 b0 icp4 icp3 icp2 icp1 icp0 sb en_bias en_vco hold cp_en
+ rstb_div vt_hi vt_lo vdd vss
xtank ph0 ph90 ph180 ph270 fb b3 b2 b1 b0 sb en_bias en_vco rstb_div vtune ib_cp vdd vss pll_tank
xpd ref fb icp4 icp3 icp2 icp1 icp0 hold cp_en ib_cp vtune vt_hi vt_lo vdd vss pll_pd
Cw_ref ref vss 15f
Cw_vtune vtune vss 10f
Cw_ibcp ib_cp vss 15f
.ends pll
