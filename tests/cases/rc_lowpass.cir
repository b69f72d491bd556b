rc_*.raw for meas.test, made by tests/cases/rc_lowpass.cir
* ----------------------------------------------------------------------------
* rc_lowpass.cir  first-order RC low-pass, corner at 1 kHz
* ----------------------------------------------------------------------------

Vin    in     0      dc 1 ac 1
R1     in     out    1k
C1     out    0      1.5915494309189535e-07

.control
set num_threads=1

* one AC plot, binary and ascii
ac dec 10 10 100k
set filetype=binary
write rc_ac_bin.raw v(out) v(in)
set filetype=ascii
write rc_ac_asc.raw v(out) v(in)

* DC sweep then AC, two plots in one file
dc Vin 0 1 0.25
set filetype=binary
write rc_two_bin.raw v(out) v(in)
set filetype=ascii
write rc_two_asc.raw v(out) v(in)
set appendwrite
setplot ac1
write rc_two_asc.raw v(out) v(in)
set filetype=binary
write rc_two_bin.raw v(out) v(in)
.endc

.end
