* rc_step.spice  RC step written as raw files
* ------------------------------------------------------------------------------
* tau = R1 C1 = 1 ns, so v(out) is 1 - exp(-1) of the step at t = tau
* and 1 / (1 + j) of the input at f = 1 / (2 pi tau)

vstep in 0 pwl(0 0 1p 1) ac 1
r1    in out 1k
c1    out 0  1p

.options method=trap
.tran 5p 5n

.control
op
set filetype=binary
write rc_two_plots.raw v(out) v(in)

tran 5p 5n
write rc_binary.raw v(out) v(in) i(vstep)
set appendwrite
write rc_two_plots.raw v(out) v(in)
unset appendwrite

set filetype=ascii
write rc_ascii.raw v(out) v(in) i(vstep)

ac dec 1 159.154943meg 15.9154943g
write rc_ac_ascii.raw v(out) v(in)
set filetype=binary
write rc_ac_binary.raw v(out) v(in)
.endc

.end
