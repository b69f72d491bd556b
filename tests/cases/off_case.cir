off_R_L_H.raw and off_open.raw for meas.test, made by tests/cases/off_case.cir
* ----------------------------------------------------------------------------
* off_case.cir  known supply and reference currents for post_off.tcl
* ----------------------------------------------------------------------------

.param rv = 1e9
.param rr = 1e9

* Each case loads the supply and the reference source with one resistor, so
* the currents are 1.8 V over rv and rr.
vsup   vdd     0   dc 1.8
rvdd   vdd     0   {rv}
vsense refsrc  0   dc 1.8
rrf    refsrc  0   {rr}

* Supply currents in uA by case (ref lp hg): 0.1, 0.3, 0.2, 0.15 with the
* reference on, 0.05, 0.7, 0.1, 0.1 with it off. Reference currents: 0.2,
* 0.4, 0.1, 0.3 on, and 0.9 from a reference that is off, which the
* reference row must not count.
.control
set num_threads=1
set filetype=binary
compose supply values 0.1 0.3 0.2 0.15 0.05 0.7 0.1 0.1
compose reference values 0.2 0.4 0.1 0.3 0.9 0.05 0.05 0.05
let index = 0
foreach ref 1 0
  foreach lp 0 1
    foreach hg 0 1
      let rv_ohm = 1.8 / (supply[index] * 1e-6)
      let rr_ohm = 1.8 / (reference[index] * 1e-6)
      alterparam rv = $&rv_ohm
      alterparam rr = $&rr_ohm
      reset
      tran 2n 2u
      linearize i(vsup) i(vsense)
      write off_{$ref}_{$lp}_{$hg}.raw i(vsup) i(vsense)
      let index = index + 1
    end
  end
end

* every pin open: 0.25 uA
alterparam rv = 7.2e6
reset
tran 2n 2u
linearize i(vsup) i(vsense)
write off_open.raw i(vsup) i(vsense)
.endc

.end
