# lock bench: a snapshot restarts the tank deck, but only without KLU

A restart from `.ic` node voltages has been seen to stop the tank, because every device's hidden nodes start at
0 V (not repeated here). ngspice 45's `snsave` and `snload` keep the whole state instead, and with the SPARSE
solver they restart the calibration deck of the lock bench (`tank_deck` of benches/lock.py) where it left off.
The study is benches/blocks/lock_snapshot_check.py and its output is doc/runs/lock-snapshot-check.txt (tt,
band 7, vtune 0.75 V, pump code 15, the bench's 1.5 ps step).

## What the run shows

The deck was run to 60 ns, saved with `snsave` and continued to 100 ns by a second ngspice process with `snload`
and `resume`. That restart matches the same process's own `resume` after `snsave` to the precision of the written
waveforms (10 nV, and the 129 zero crossings agree within 0.0001 fs). Against an uninterrupted run to 100 ns, the
restart is 0.08 fs off in phase at 100 ns (0.15 fs at most over 60 to 100 ns). Its periods differ by at most
0.06 fs, its swing (0.691 V peak differential) by 2 µV, and its four fb edges by 1.2 fs. This small offset comes
from the stop at 60 ns, which adds a breakpoint and changes the step sequence, not from the snapshot. Up to that
breakpoint the saving run is identical to the reference point by point.

`alter` works after `snload`. A 5 mV step on the hold source Vhv changes nothing, because the hold switches are
open after 12 ns and vtune stays where it was. A 5 mV step on Vdd does reach the tank, which keeps oscillating and
ends 0.15 ps later at 100 ns with 2.6 mV more swing.

The snapshot file is 0.33 MB. On this machine, with other jobs running, the uninterrupted 100 ns took 175 s (KLU)
and 201 s (SPARSE). The lead-in to the snapshot at 60 ns took 107 s, and each restart from 60 to 100 ns took
76 to 85 s.

## Limits you must respect

- A snapshot saved from a run with `.option klu` crashes ngspice as soon as you `resume` it (signal 11 with no
  message, after `snload` reports "Using SPARSE 1.3"). Drop `klu` from the deck that saves the snapshot. The lock
  bench's own runs use KLU, so a snapshot-based bench gives up KLU's speed for those runs.
- `snload` needs the circuit the snapshot was saved from, with a `.tran` card whose stop time is the end you
  want. So a snapshot of the tank deck is no start for the loop deck (`pll`), which is a different circuit (not
  tried).
- Run the restart in pipe mode (`ngspice -p` with the commands on standard input). With `ngspice -b`, a script
  holding only the `.control` block runs but prints "Error: incomplete or empty netlist" and exits with code 1,
  so `spicelib.run` would reject it.
- The `stop when` condition stays set after `snsave`. Delete it (`delete all`) before you resume in the same
  process, or the run stops again after one step.

The last two limits came from short scratch trials (a snapshot at 2 ns, not kept), which also showed the KLU
crash. Not run: the slow and fast corners, other bands and vtune values, and any snapshot of the loop deck.

## What the lock bench does instead

The lock bench does not use a snapshot. Its transistor run keeps one ngspice process through the settled
lead-in, corrects the held vtune twice from ph0's measured frequency, and places the reference's edges from the
last fb edge before it closes the loop (`alter` of the sources' pwl while the run is stopped). The open twin that
gives tank_drift_ps runs the same lead-in on the tank deck side by side (benches/lock.py, step 4).
