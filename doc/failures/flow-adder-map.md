# flow: KCAL's count chain on ripple-carry adders

**Seen.** The first run of pll_ctrl through the stock flow (`flow/config.mk` with the platform's defaults) routed
cleanly but closed with a worst setup slack of -8.09 ns at the slow corner (ss, 100 C, 1.60 V, 5 % derate), and
126 endpoints that the flow's timing repair could not bring to zero. The whole run took 9.5 minutes on 2 cores,
135 s of it in that repair.

**Cause.** The sky130hd platform maps every adder through its own ripple-carry map (`ADDER_MAP_FILE`, full and
half adder cells). The worst path ran from the fb samples through the Gray decode, the window count, KCAL's
difference and the divider's start value into `k_rem`: five adders in a row, each a chain of `fa_2` cells at
0.7 ns a bit. The project's own synthesis test keeps `fa` and `ha` cells out for the same reason.

**Fix.** `ADDER_MAP_FILE` is emptied, so that ABC builds the adders from gates. The next run closed at -0.87 ns
(see `flow-fb-delta-path.md`). The flow's `SWAP_ARITH_OPERATORS` was tried beside it on the synthesised netlist
alone (slow corner, no wires): -13.2 ns with the adder map emptied and -12.4 ns with it, against -1.2 ns for the
emptied map alone, at 1.5 times the area.
