# divbuf's extraction made every bench that holds it 2 to 2.5 times slower

- Seen: with divbuf's layout in the loop's configuration (Magic's capacitance netlist, as signoff writes it), the
  osc bench at tt, slow and fast (two ngspice runs side by side each, 19:34 UTC, the machine also running three
  quad runs of another check) did not finish within its 20 minutes: each band's run took 85 to 90 s against
  about 45 s with divbuf's schematic, and no record was written (the runs' command.log: "had not finished after
  20 minutes"). The quad bench read 91.9 s against 37 s on the schematic at tt (doc/runs/divbuf-quad-tt-extracted.txt,
  divbuf-quad-tt-schematic.txt).
- Cause: Magic writes every finger as a device of its own: 191 MOS instances for divbuf's 70 drawn devices (226 instances with the resistors and capacitors, against the schematic's 97 lines; the 276 first counted included div16's 50), each evaluated at every step.
  The 357 coupling and ground capacitances (668 fF) cost little beside them.
- Not the fix: ext2spice's own merging (`merge aggressive`) gives the group the first finger's drain and source
  areas, so the end fingers' larger junctions are counted for every finger or not at all: the nominal quadrature
  at tt moved from 0.332 to 0.753 deg (a run of that netlist, 20:12 UTC, not kept).
- Fix: the project's own extraction for simulation (`extracted` in both configurations): layout/extract.tcl runs
  Magic's extraction (capacitance, every finger) and layout/pex_merge.py merges the fingers of each device (same
  model, w, l, gate, bulk and the same two nets) into one instance with m = mult = the finger count, summing each
  net's junction areas and perimeters over the group; mult scales the kit's mismatch (sigma ~ 1 / sqrt(l w mult))
  so a merged group draws its whole width's mismatch once. signoff's pex check accepts it (667.8 fF, LVS match).
  The quad bench at tt on it: error 0.332 deg, duty 50.354 to 50.437 %, power 7.386 mW, stress 1.840 V: the same
  figures as on Magic's netlist, in 28.7 s instead of 91.9 s (doc/runs/divbuf-quad-tt-pex.txt).
