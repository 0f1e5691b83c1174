# divbuf's extraction for simulation: capacitance only (every coupling and ground capacitance Magic finds), every
# finger a device (ext2spice's own merging keeps the first finger's junction areas for the whole group, which
# moved the nominal quadrature by 0.4 deg). Run by `make layout` after layout/divbuf.tcl, in build/layout:
# reads divbuf.gds, writes divbuf_flat.spice, which layout/pex_merge.py turns into divbuf_pex.spice.
gds read divbuf.gds
load divbuf
select top cell
flatten divbuf_flat
load divbuf_flat
extract do local
extract all
ext2spice cthresh 0
ext2spice merge none
ext2spice format ngspice
ext2spice -o divbuf_flat.spice

quit -noprompt
