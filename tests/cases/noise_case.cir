noise.raw, noise_lp.raw and noise_lp_weak.raw for meas.test, made by tests/cases/noise_case.cir
* ----------------------------------------------------------------------------
* noise_case.cir  resistive divider and noiseless buffer for post_noise.tcl
* ----------------------------------------------------------------------------

.temp 125
.param rin_r = 200

* rs is at the deck temperature, and post_noise.tcl rescales it to 290 K
vs     src      0        dc 0 ac 1
rs     src      port     50
rin    port     0        {rin_r}

* noiseless buffer into a 100-ohm divider
ebuf   drive    0        port 0 10
rout   drive    rfout    100
rl     rfout    0        100

.control
set num_threads=1
set filetype=binary
noise v(rfout) vs lin 1 2.45e9 2.45e9 1
setplot noise1
write noise.raw all

* second divider for the low-power file
alterparam rin_r = 100
reset
noise v(rfout) vs lin 1 2.45e9 2.45e9 1
setplot noise2
write noise_lp.raw all

* third divider for the low-power file with the weak en driver
alterparam rin_r = 400
reset
noise v(rfout) vs lin 1 2.45e9 2.45e9 1
setplot noise3
write noise_lp_weak.raw all
.endc

.end
