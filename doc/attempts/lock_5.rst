Lock at ff, attempt 5
=====================

Change: the move of attempt 4 is made only after a ten-cycle check that left
its lock point, and 18 transistor cycles from the settled presets at the
model's code then correct the ring and place the code in the check's stead.

Figure: at ff the ten-cycle check slid as before, and the 18 cycles at code
127, started at the plan's ring phase, settled at 0.219% and 0.896 T0
(node drift 0.16 mV/us) and placed the code at 116. The ten cycles there
held (detector 8.5 mV) and placed 117. The settling run at 117 locked (DJ
0.94 ps, spur -61.7 dBc), but the last transistor cycles read a free-running
error of +0.0004% against a correction of -4.31 ps, so locked read 0, and
their first edge read -7.66 ps with the code 5.86 ps from the turn
(align_turned 0). tt and ss keep their runs.

Run: bench/loop.py of commit 80af854 at ff, on the fit, reference, ring,
capture and ten-cycle check decks of the CI run of commit 5caed4a, the rest
run again (schematic); the CI run of commit 80af854 read the same figures.

Result: lock at ff missed, and first_edge and align_turned missed at ff,
where the whole loop on transistors had met them. Adopted, because it holds
every other row at ff that the slide had lost (spur, DJ, model agreement,
capture margin, correction, quadrature, lock point).
