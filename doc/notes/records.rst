.. ----------------------------------------------------------------------------
.. records.rst  deck runs, their stop time and the record of a CI run
.. ----------------------------------------------------------------------------

Deck runs and the record
========================

Every bench runs its decks through ``model/ngspice.py``. Before a run the
runner reads the deck's analyses, the stop time of each transient and the raw
files it writes, and after the run it reads each transient's last time point
back from the log and from every raw file. A transient that ends below 0.999
of its stop fails, whatever ngspice's exit code (Design review, R54). The
datasheet and the README take their results tables from ``doc/record``, the
record of one CI run (Design review, R53). The failures below were met on the
way, in ``tests/test_ngspice_stop.py``, ``tests/test_datasheet.py`` and the
runs named.

Last time point not printable by echo
-------------------------------------

The first stop probe printed the last time point with
``echo "$&time[length(time)-1]"``. ngspice reported no variable
``&time[length(time)`` and echoed only ``-1]``. The probe now prints the
current plot's name with echo and the time point with
``print time[length(time)-1]`` on the next line. A transient whose probe
prints no value fails, and so does one whose plot name repeats an earlier
transient's, so that a plot left current by an earlier transient is never
read as this one's.

Raw files left by an earlier run
--------------------------------

The runner left the deck's raw files in place, so a raw file of the same name
left in the folder by an earlier run would be read as this run's if ngspice
wrote none, and the band bank deck, which sets ``appendwrite``, would append
its plots to such a file. The runner now removes every raw file that the deck
writes before it starts ngspice, and checks that each file holds one plot for
each write.

Bench decks outside the runner
------------------------------

``make bench`` ran a bench written as a plain deck (``bench/*.spice``) with
ngspice directly, so no stop time was checked there. It now runs the deck
through the runner (``python3 -m model.ngspice``), which writes its copy as
``NAME_run.spice`` beside the deck.

Row tables counted as bench tables
----------------------------------

The datasheet test of the run folders (``tests/test_setup.py``) counts the
comments that begin ``.. Written by doc/datasheet.py`` and found seven where
its five bench tables stood, because the two new row tables carried the same
comment. The row tables' comments now begin ``.. Rows written by``.

Datasheet that docutils refused
-------------------------------

docutils reported the hand-written ring layout table of the datasheet as a
malformed table, because the LVS row ran a cell across two columns. The table
went with the other hand-written figures, and the drawn ring's row is now in
the generated results table.

Pulse generator note behind its bench
-------------------------------------

The pulse generator's results table read a width of 192.7 ps at tt while the
bench read 248.6 ps on the landed circuits. The table came from an earlier
circuit and named no commit. The bench was run again at tt, ss and ff
(``make bench BLOCK=pulsegen``, commit 66e70f2, schematic), the table was
replaced with its figures and its commit, and the older runs are marked as
such. Every other table of a run in the notes states that its commit was not
recorded.

Provisional record
------------------

The values tables of the last CI run were not kept, so the committed record
is provisional. It holds only the figures that the README's account of that
run gave (commit 42df8ab), under the row names of that commit's
configuration, and every other figure reads not run. The row
model_agreement_loop has since become model_agreement, so the tables list it
apart. The next full CI run replaces the record through ``make record``.
