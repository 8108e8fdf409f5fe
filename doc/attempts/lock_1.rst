Lock at ss, attempt 1
=====================

Change: the loop bench's settling checks stop at 1.5 ps of DJ change still
to come, half the measured window's 3 ps, where they stopped at 3 ps.

Figure: at ss the third check read 0.09 ps still to come, but the measured
window read 4.04 ps (dj_settle_ps, settle_move_mv -1.50 mV) against 3 ps, so
the corner reads not locked. The checks had stopped after the second, at
1.9 ps, in the run before the change, whose window read 4.1 ps. tt reads
locked with 0.85 ps.

Run: CI run of commit c5453db, and ``make bench BLOCK=loop CORNER=ss`` on
commit 7a1bd63 before the change (schematic).

Result: lock at ss missed; the drift lies in the measured window. The
change was taken back, because it only added a third check at tt and ss.
