gamma-boost model agreement gain bench
* ----------------------------------------------------------------------------
* gain.sp  operating point and 2.45 GHz gain of one core
* ----------------------------------------------------------------------------

* setup.spice holds the models, the core (extracted transistors or model),
* the testbench network and the parameters mode_hg and mode_lp.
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

* ac 2 behind 50 ohm, so v(rfout) is the gain
vs  src 0 dc 0 ac 2
rs  src port 50

xin   port rfin 0             gb_input
xls   s1 0                    gb_degen
xld   vdd out                 gb_drain
xdut  rfin s1 out rfout en lp hg iref vdd 0 gamma_boost_core
xmix  rfout lop 0 bbp bbm 0   gb_mixer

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
