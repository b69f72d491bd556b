ac_hg.raw, ac_pin.raw, ac_hl.raw, ac_lp.raw and ac_weak_*.raw for meas.test, made by tests/cases/ac_case.cir
* ----------------------------------------------------------------------------
* ac_case.cir  series RLC port loads for post_ac.tcl
* ----------------------------------------------------------------------------

.param rload = 100
.param again = 4

* port source and load
Vsrc   src    0      dc 0 ac 2
Rsrc   src    port   50
Rload  port   n1     {rload}
Lload  n1     n2     5n
Cload  n2     0      8.4399153388036457e-13

* output buffer
Eout   rfout  0      port 0 {again}

.control
set num_threads=1

* high gain, binary
ac lin 61 2.3e9 2.6e9
set filetype=binary
write ac_hg.raw v(port) v(rfout)

* high gain from a low pin level, binary
alterparam again = 2
reset
ac lin 61 2.3e9 2.6e9
write ac_pin.raw v(port) v(rfout)

* high linearity, ascii
alterparam rload = 25
alterparam again = 1
reset
ac lin 61 2.3e9 2.6e9
set filetype=ascii
write ac_hl.raw v(port) v(rfout)

* low power, binary
alterparam rload = 40
alterparam again = 2.5
reset
ac lin 61 2.3e9 2.6e9
set filetype=binary
write ac_lp.raw v(port) v(rfout)

* the three modes again, en behind the weak driver
alterparam rload = 60
alterparam again = 3
reset
ac lin 61 2.3e9 2.6e9
write ac_weak_hg.raw v(port) v(rfout)

alterparam rload = 30
alterparam again = 0.5
reset
ac lin 61 2.3e9 2.6e9
set filetype=ascii
write ac_weak_hl.raw v(port) v(rfout)

alterparam rload = 50
alterparam again = 2
reset
ac lin 61 2.3e9 2.6e9
set filetype=binary
write ac_weak_lp.raw v(port) v(rfout)
.endc

.end
