gamma-boost differential half model agreement gain bench
* ----------------------------------------------------------------------------
* diff_gain.sp  operating point and 2.45 GHz gain of one half
* ----------------------------------------------------------------------------

* setup.spice holds the models, one half of the differential cell
* (extracted transistors or model) as gamma_boost_diff_half, both testbench
* networks and the parameters mode_hg and mode_lp.
.include setup.spice

* supply, reference and mode pins
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
iref vdd iref {iref_a}
vhg  hgsrc 0 {mode_hg * vdd}
rhg  hgsrc hg 1k
ven  ensrc 0 {vdd}
ren  ensrc en 1k
vlp  lpsrc 0 {mode_lp * vdd}
rlp  lpsrc lp 1k
rlop vdd lop 1k
rlom lom 0 1k

* One side of the 1:1 balun is half the 50 ohm source's open-circuit
* voltage behind 25 ohm. With ac 2 here, v(rfout) is the differential gain
* from half the 50 ohm source's voltage.
vs  src 0 dc 0 ac 2
rs  src port 25

xin   port rfin 0             gb_diff_input
xls   s1 0                    gb_diff_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_diff_half

* Half of the quad. The other side's RF input and bbm are the virtual
* ground, so they go to 0. The baseband load is split at a grounded centre,
* so bbp keeps its own rbb_r/2 to 0, which is the half's share of it.
xmix  rfout 0 lop lom bbp 0 0 gb_diff_mixer

.control
set num_threads=1

op
let op_g  = v(xdut.g)
let op_s1 = v(s1)
let op_d  = v(xdut.d)
print op_g
print op_s1
print op_d
write op.raw all

ac lin 1 2.45e9 2.45e9
let gain_db = vdb(rfout)
print gain_db
.endc
.end
