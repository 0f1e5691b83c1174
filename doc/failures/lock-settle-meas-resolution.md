# lock bench: the settling run's offsets were rounded to 1 ps

- Tried: the settling run (transistor pfd, cp, lpf; behavioural oscillator) measured each fb edge with
  `meas tran tfb when v(fb)=vdd/2 ... from=...` and took fb - ref from the absolute time.
- Run: a scratch run of the settling deck alone at tt (band 7 points of an earlier calibration, 25 ps largest step;
  not kept). Figure: from about 3 us on, every offset was a whole number of picoseconds (-12, -12, ... ps), and the
  drift test (then 0.5 ps over ten cycles) passed on the rounding at cycle 389.
- Cause: the measured time is kept to about seven significant digits, 1 ps at a few microseconds.
- Fix: `meas tran dfb trig at=t_ref targ v(fb) val=vdd/2 rise=1 td=...` gives fb - ref directly (digits of a
  picosecond-sized number). The settled test is now 1 ps over each of the last two ten-cycle spans (0.1 ps a
  cycle, about the drift of the calibration's 30 kHz tolerance), and the largest step 100 ps (the edges set
  their own steps; in scratch runs a 25 ps step gave the first ten offsets within 1 ps of a 5 ps step; 100 ps was
  not compared that way).
