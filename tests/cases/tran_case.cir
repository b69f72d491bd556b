tran.raw for meas.test, made by tests/cases/tran_case.cir
* ----------------------------------------------------------------------------
* tran_case.cir  ideal tone, mode edge and settling gain for post_tran.tcl
* ----------------------------------------------------------------------------

.param t_edge = 500.5n
.param tau    = 20n

* supply ramp and sense sources
vsup   vsrc     0        pwl(0 0 100n 1.8)
rsup   vsrc     vdd      0.1
viref  vdd      irefsrc  0
iref   irefsrc  0        pwl(0 0 100n 120u)
vild   vdd      ldtop    0
bild   ldtop    0        i = 3m + 3m * v(hg) / 1.8

* mode pin, falling through 0.9 V at t_edge
vhg    hgsrc    0        pwl(0 0 100n 1.8 500n 1.8 501n 0)
rhg    hgsrc    hg       1k

* 20 mV tone behind 50 ohm into a matched port
vs     src      0        dc 0 sin(0 20m 2.45e9)
rs     src      port     50
rin    port     0        50

* Gain is 10 up to the edge, then settles to 4 with a 20 ns time constant.
* The dc level and the 4.9 GHz tone must not reach the 2.45 GHz result.
bout   rfout    0        v = 0.6 + 0.05 * sin(2 * pi * 4.9e9 * time)
+                        + v(port) * (4 + 6 * exp(-max(time - {t_edge}, 0) / {tau}))

.control
set num_threads=1
set filetype=binary
save v(src) v(rfout) v(hg) v(vsrc) i(vsup) i(vild) i(viref)
tran 5p 1u 0 5p
linearize v(src) v(rfout) v(hg) v(vsrc) i(vsup) i(vild) i(viref)
write tran.raw v(src) v(rfout) v(hg) v(vsrc) i(vsup) i(vild) i(viref)
.endc

.end
