Amplifier and PD offset, attempt 1
==================================

Change: the Gilbert loads were made six parallel res_high_po strips
(W=1.41, L=81) each, and the tail and offset units 5.3/4 instead of 2/1, so
that the detector alone holds 2 mV (3 sigma) at its output. The loop
amplifier kept its input pair (nfet_01v8, 4/0.5) and mirror (pfet_01v8_lvt,
4/0.5).

Figure: at the Gilbert output, the detector alone is 1.05 mV (3 sigma, Pelgrom
from the kit's matching constants) and 1.79 mV from ten seeded mismatch
samples. With the amplifier the ten samples give 24.2 mV (3 sigma), and the
amplifier alone is 27.1 mV by Pelgrom and 28.8 mV from its own ten samples.
The limit of 2 mV is missed by the amplifier.

Run: ``make bench BLOCK=gilbert CORNER=tt`` and ``make bench BLOCK=loopamp
CORNER=tt``, schematic, seeds 1 to 10.

The amplifier's input offset reaches the Gilbert output multiplied by
(1 + R2/R1)/A, or 1.38. At the mirror's present gm/id ratio, 2 mV needs an
input pair of about 360 um2 and an lvt mirror of several hundred um2. A pair
of that size puts about 2 pF on each input behind 74 kohm, a pole near 1 MHz
inside the amplifier's own feedback loop and the tracking loop, so the sizes
were not placed. The amplifier needs a different first stage (resistor loads
with a second gain stage, or chopping) before this limit can be met.
