Loop bench CPU time, attempt 6
==============================

Change: the two runs that the specification puts in place of the whole loop
on transistors past 30 minutes a corner. The settling checks and the measured
run (window, reference step, supply ripple) run on the settling core, the
fitted model's ring and dividers around the transistor reference path,
detector, amplifier, filter and DAC, at about 7 s of CPU a reference cycle.
The transistor runs are the ring, the capture, the ten-cycle check at the
model's code and ten cycles each at the placed and final codes. The
90-cycle transistor deck and the 18-cycle transistor checks are gone.

Figure: 3791, 3671 and 4053 s of CPU at tt, ss and ff against 2700 s, on a
machine where the whole core takes about 45 s a reference cycle and where
the chain before this change took 4443 s at tt up to its 89-cycle measured
deck. The fit takes 717, 695 and 864 s of it, and the transistor runs about
1900 s. The limit is still missed.

Run: CI run of commit 5caed4a in a fresh clone with an empty HOME on 8 cores
(schematic), against ``signoff sim signoff/raiclk.toml loop --corner tt`` on
commit 5801789 on the same machine.
