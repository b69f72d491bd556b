modes.raw for meas.test, made by tests/cases/modes_case.cir
* ----------------------------------------------------------------------------
* modes_case.cir  ideal tone, en and lp edges for post_modes.tcl
* ----------------------------------------------------------------------------

.param t_wake = 300.5n
.param t_lp   = 1440.5n

* supply, reference and pin drivers, each with a resistive or fixed load:
* 5 mA before the lp edge and 2 mA after it, 240 uA of reference and 10 uA
* on each pin driver that is high. The reference pin sits at 1.5 V, and its
* power counts as the pin current times the 1.8 V supply.
vsup   vsrc     0        pwl(0 0 100n 1.8)
rsup   vsrc     vdd      0.1
bload  vdd      0        i = 2m + 3m * (v(lpsrc) < 0.9)
vsense refsrc   0        pwl(0 0 200n 0 201n 1.5)
rrl    refsrc   0        6.25k
ven    ensrc    0        pwl(0 0 200n 0 201n 1.8)
renl   ensrc    0        180k
vhg    hgsrc    0        pwl(0 0 100n 1.8)
rhgl   hgsrc    0        180k
vlp    lpsrc    0        pwl(0 0 1400n 0 1401n 1.8)
rlpl   lpsrc    0        180k

* 20 mV tone behind 50 ohm into a matched port
vs     src      0        dc 0 sin(0 20m 2.45e9)
rs     src      port     50
rin    port     0        50

* Gain is 0 until 100 ns after the en crossing, 10 until 40 ns after the
* lp crossing, then 4. The dc level and the 4.9 GHz tone must not reach the
* 2.45 GHz result.
bout   rfout    0        v = 0.6 + 0.05 * sin(2 * pi * 4.9e9 * time)
+                        + v(port) * (time < {t_wake} ? 0 : (time < {t_lp} ? 10 : 4))

.control
set num_threads=1
set filetype=binary
save v(src) v(rfout) v(ensrc) v(lpsrc) v(vsrc) v(refsrc) v(hgsrc)
+ i(vsup) i(vsense) i(ven) i(vhg) i(vlp)
tran 10p 2u 0 10p
linearize v(src) v(rfout) v(ensrc) v(lpsrc) v(vsrc) v(refsrc) v(hgsrc) i(vsup) i(vsense) i(ven) i(vhg) i(vlp)
write modes.raw v(src) v(rfout) v(ensrc) v(lpsrc) v(vsrc) v(refsrc) v(hgsrc) i(vsup) i(vsense) i(ven) i(vhg) i(vlp)
.endc

.end
