gamma-boost differential cell model agreement gain bench
* ----------------------------------------------------------------------------
* diff_cell_gain.sp  operating point and 2.45 GHz gain of the whole cell
* ----------------------------------------------------------------------------

* setup.spice holds the models, the flat cell (extracted transistors or
* model in both halves), both testbench networks and the parameters mode_hg
* and mode_lp.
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

* ac 2 behind 50 ohm, so v(rfout) is the gain
vs   src 0 dc 0 ac 2
rs   src port 50
vtap tap 0 0

xbal  port inp inn tap 0      gb_balun
xinp  inp rfinp 0             gb_diff_input
xinn  inn rfinn 0             gb_diff_input
xlsp  s1p 0                   gb_diff_degen
xlsn  s1n 0                   gb_diff_degen
xldp  vdd outp                gb_drain
xldn  vdd outn                gb_drain
xdut  rfinp rfinn s1p s1n outp outn rfoutp rfoutn en lp hg iref vdd 0
+     gamma_boost_diff_core
xmix  rfoutp rfoutn lop lom bbp bbm 0 gb_diff_mixer

* differential mixer input, a probe only
erfout rfout 0 rfoutp rfoutn 1

.control
set num_threads=1

op
let op_d = v(xdut.dp)
print op_d
write op.raw all

ac lin 1 2.45e9 2.45e9
let gain_db = vdb(rfout)
print gain_db
.endc
.end
