# Model: the detector and pump's gain is not linear about the loop's offset

The agree bench compares the transistor loop's response to a 100 ps reference step with the edge model's. At tt
the transistor loop recovers faster than the model. Its time to 50 % is 68.4 ns against the model's 78.8 ns, and
its zero crossing is at 138.5 ns against 185.4 ns. The figure is 14.8 % against the row's 20 % (doc/runs/agree-tt.txt).
At slow the figure is 11.0 % and at fast 5.4 %. Against a model with the pump's current raised by 20 %, the same tt
response reads 5.5 %.

## Cause

The transistor loop sits at an fb - ref offset of about -38 ps, where the detector's down pulse is the longer one.
The charge a cycle that the step adds, divided by the phase error it adds, is the detector and pump's gain about
that point. Read from the two runs' pump current (cycle windows on ph0 edges, as the lock bench reads them), it goes
from 85 uA with the full 100 ps error to about 125 uA at 15 ps, against the model's linear 94 uA
(code 15 times the measured unit current). The mean over the first ten cycles is 97 uA at tt and 109 uA at fast,
where the model has 115 uA. The lock bench's hand-over run shows the same curvature with div16's own fb edge.
Its charge slope is 93 uA between +40 and 0 ps and 120 uA between -40 and -80 ps (CI's lock record at tt).

The tank is not the cause. Its KVCO in the agree bench's deck, from two held runs 20 mV apart, reads 105.6 MHz/V
against the model's 107.4 MHz/V at the same point. Scaling the vco's vtune capacitance or C2 in the model does not
bring it closer (0.5 to 1.5 times: 14.0 to 18.5 %).

## Fix

The row is met at every corner, so nothing is changed yet. The model should take the detector's measured charge
against skew over the loop's offset, not the pump's DC current alone. The same curve sets the static phase error,
which the margins step takes up (the detector's gain and offset rows).
