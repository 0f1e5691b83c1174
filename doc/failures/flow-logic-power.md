# flow: the logic's power at 100 MHz

**Seen.** The flow bench reads 4.575 mW at tt (`doc/runs/flow.txt`) against the 1 mW of logic_power. That is
OpenSTA's vectorless estimate on the routed block with its extracted wires, the typical library alone, both
clocks at 100 MHz and the default activity of 0.1 on every other input. Its parts:

| group | internal mW | switching mW | total mW |
|---|---|---|---|
| registers (241) | 1.127 | 0.208 | 1.335 |
| combinational | 0.827 | 1.277 | 2.104 |
| clock tree (30 clkbuf_16) | 0.680 | 0.457 | 1.137 |

With every input but the clocks held still (activity 0), the same block still draws 2.113 mW: 0.976 mW in the
registers' clock pins and 1.137 mW in the clock tree.

**Cause.** Every one of the 241 registers is clocked on every reference cycle (or on every fb edge), whether the
sequencer is in a state that uses it or not, and each costs about 4 µW at 100 MHz in its clock pin alone. By a
rough count from the RTL, about 100 of them (KCAL's, the search's and the register file's) hold their value in
lock.

**Tried.** A clock tree built from smaller buffers (`CTS_BUF_LIST` of clkbuf_2, clkbuf_4 and clkbuf_8, in place of
the tool's clkbuf_16 at the leaves): the tree became 48 clkbuf_8 and 6 clkbuf_4 and its power rose from 1.09 to
1.13 mW at tt (setup and hold were met, 0.39 and 0.11 ns; that run also had fb constrained at 125 MHz in
place of 111 MHz, about 0.01 mW of the tree), so the stock choice was kept.

**Not done.** Only fewer clocked registers can bring the figure near 1 mW: clock gates (sky130_fd_sc_hd__dlclkp) in
pll_ctrl for the groups that are idle in lock, and a row's power taken with the activity of lock rather than the
default. The other 140 or so registers run in lock (the fb domain, the synchronisers, the window and timer
counters, the sequencer), which at the figures above leaves about 0.6 mW in their clock pins and a like share of
the tree before any data switching, so the row needs that change and a lock-time activity both. logic_power stays
missed.
