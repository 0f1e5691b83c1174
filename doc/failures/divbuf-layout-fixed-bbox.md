# divbuf layout: the block's size taken from a generator's fixed bounding box

The first drawing that matched reported `divbuf.area_um2=17875` (`doc/runs/divbuf-layout-first-checks.txt`),
twice the drawing's 83 x 101 um. The GDS held a boundary (235/4) on the top cell from (82.8, 96.6) to
(114, 154) um: the generators had left a FIXED_BBOX property on the top cell being edited. Fix: the script
removes that property before writing the GDS; the area is now 8508.6 um2 (`doc/runs/divbuf-layout-checks.txt`).
