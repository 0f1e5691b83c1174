# divbuf layout: metal1 spacing at via pads and a pfet placed by its well

Found by Magic's DRC while drawing (those runs are not recorded):
- The kit's via1 procedure extends metal1 0.05 um along x, so its pad is 0.36 um wide; on a one-finger device the
  source and drain stripes are 0.44 um apart, and two pads side by side left 0.08 um (met1.2, MX and MEN). Fix:
  on those devices the via's metal1 and metal2 extend along y instead (still inside the 0.42 to 1 um stripes).
- With l = 0.15 um and more than one finger the generator alternates the gate contacts top and bottom, so the
  two gate bars need a side link; with the link 0.15 um from the diffusion a via pad on the outer stripe came
  0.115 um from it. Fix: the link 0.2 um out.
- The pfet generator's bounding box is its n-well (0.18 um beyond the diffusion at the sides, 0.06 um more than
  the nfet's at top and bottom): placed by the nfet's box, every pfet sat 0.18 / 0.06 um off and its vias missed
  their pads' spacing. Fix: each device is moved after placement so that its box's centre is where it was meant.
- Two via pads and a gate bar of the same net 0.03 um apart still fail spacing (a notch); the inverters' gate
  straps were made as wide as the via pad so that the pad lies inside them.
