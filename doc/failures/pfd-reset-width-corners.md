# pfd: reset pulse width outside 150 to 200 ps at slow and fast (not fixed)

- Tried: the reset loop of plain kit logic (ui, n1 = NAND, r = NAND(n1, rstb), X, Y), sized for 175 ps at tt.
- Runs: `CORNER=tt|slow|fast python3 benches/blocks/pfd_check.py`, folders build/runs/pfd-check-tt,
  pfd-check-slow, pfd-check-fast. Figures (reset_width_ps): tt 175.2, slow 223.5, fast 135.3.
  An earlier sizing gave tt 198.9, slow 261.5, fast 152.4 (same folders, overwritten).
- Cause: every stage of the loop is a gate delay, and gate delay moves 1.65x from fast (ff, 1.89 V, -40 C) to slow
  (ss, 1.71 V, 125 C); the window allows 200/150 = 1.33x. An RC delay from res_high_po and cap_mim_m3_1 spreads the
  same way (res high and cap high at slow, TC +0.051%/K), and a current-starved stage biased from a vdd divider
  spreads even more at fast (checked: build/runs/pfd-idcorner, nfet current against gate voltage at the three corners).
- Not fixed. The sizing sits at the geometric middle (about 10% over at slow, 10% under at fast). At every corner the
  net up-minus-dn width still tracks the phase difference through zero (net at +-5 ps: +5.2/-5.3 ps at tt), so
  there is no dead zone at 135 ps; the static phase error budget (design review DR-4: reset <= 200 ps at slow) is
  what the slow figure breaks. A fix needs a delay referenced to something corner-flat (a bias current from the bias
  block on a new pfd pin, or a trimmed delay), or a window the lead sets otherwise; not done here.
