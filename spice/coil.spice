* coil: the tank's differential inductor, a pi model outside every drawn block.
* 2.0 nH differential, Q = 11 at 3.2 GHz, centre tap ct to the vco's PMOS tail.
* Two 0.6 nH halves coupled with k = 0.667: L_diff = 2*0.6n + 2*0.667*0.6n = 2.0 nH.
* Series loss per half: R = w*L_diff/(2*Q) = 2*pi*3.2G*2n/22 = 1.83 ohm.
* Shunt arms of the pi: oxide capacitance of each end to the substrate (ground, node 0), 15 fF,
* and 10 fF at the centre tap.
.subckt coil outp outn ct
L1 outp n1 0.6n
R1 n1 ct 1.83
L2 ct n2 0.6n
R2 n2 outn 1.83
K12 L1 L2 0.667
Cp outp 0 15f
Cn outn 0 15f
Cc ct 0 10f
.ends coil
