v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gamma_boost_tb.sch  core symbol in the ac bench network
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {High-gain gain and S11 at tt, ac 2 behind 50 ohm, so v(rfout) is the gain and v(port) - 1 is S11} -660 -520 0 0 0.3 0.3 {}
C {gamma_boost_core.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -80 0 0 {name=p1 lab=rfin}
C {lab_pin.sym} -40 130 0 0 {name=p2 lab=s1}
C {lab_pin.sym} 120 -80 0 1 {name=p3 lab=out}
C {lab_pin.sym} 120 -40 0 1 {name=p4 lab=rfout}
C {lab_pin.sym} -120 0 0 0 {name=p5 lab=en}
C {lab_pin.sym} -120 20 0 0 {name=p6 lab=lp}
C {lab_pin.sym} -120 40 0 0 {name=p7 lab=hg}
C {lab_pin.sym} -120 80 0 0 {name=p8 lab=iref}
C {lab_pin.sym} 0 -130 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 40 130 0 1 {name=p10 lab=0}
C {vsource.sym} -660 -330 0 0 {name=vs value="dc 0 ac 2" savecurrent=false}
C {lab_pin.sym} -660 -360 0 0 {name=p11 lab=src}
C {lab_pin.sym} -660 -300 0 0 {name=p12 lab=0}
C {res.sym} -560 -330 0 0 {name=rs value=50 m=1}
C {lab_pin.sym} -560 -360 0 1 {name=p13 lab=src}
C {lab_pin.sym} -560 -300 0 1 {name=p14 lab=port}
C {gb_input.sym} -400 -300 0 0 {name=xin}
C {lab_pin.sym} -460 -300 0 0 {name=p15 lab=port}
C {lab_pin.sym} -340 -300 0 1 {name=p16 lab=rfin}
C {lab_pin.sym} -400 -260 0 1 {name=p17 lab=0}
C {gb_degen.sym} -200 250 0 0 {name=xls}
C {lab_pin.sym} -200 220 0 0 {name=p18 lab=s1}
C {lab_pin.sym} -200 280 0 0 {name=p19 lab=0}
C {gb_drain.sym} 300 -300 0 0 {name=xld}
C {lab_pin.sym} 300 -330 0 0 {name=p20 lab=vdd}
C {lab_pin.sym} 300 -270 0 0 {name=p21 lab=out}
C {gb_mixer.sym} 400 0 0 0 {name=xmix}
C {lab_pin.sym} 320 -20 0 0 {name=p22 lab=rfout}
C {lab_pin.sym} 320 0 0 0 {name=p23 lab=lop}
C {lab_pin.sym} 320 20 0 0 {name=p24 lab=0}
C {lab_pin.sym} 480 -20 0 1 {name=p25 lab=bbp}
C {lab_pin.sym} 480 0 0 1 {name=p26 lab=bbm}
C {lab_pin.sym} 400 60 0 1 {name=p27 lab=0}
C {res.sym} 250 100 0 0 {name=rlop value=1k m=1}
C {lab_pin.sym} 250 70 0 1 {name=p28 lab=vdd}
C {lab_pin.sym} 250 130 0 1 {name=p29 lab=lop}
C {vsource.sym} -600 400 0 0 {name=vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 370 0 0 {name=p30 lab=vsrc}
C {lab_pin.sym} -600 430 0 0 {name=p31 lab=0}
C {res.sym} -520 400 0 0 {name=rsup value=0.1 m=1}
C {lab_pin.sym} -520 370 0 1 {name=p32 lab=vsrc}
C {lab_pin.sym} -520 430 0 1 {name=p33 lab=vdd}
C {isource.sym} -440 400 0 0 {name=iref value=\{iref_a\}}
C {lab_pin.sym} -440 370 0 1 {name=p34 lab=vdd}
C {lab_pin.sym} -440 430 0 1 {name=p35 lab=iref}
C {vsource.sym} -360 400 0 0 {name=vhg value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -360 370 0 0 {name=p36 lab=hgsrc}
C {lab_pin.sym} -360 430 0 0 {name=p37 lab=0}
C {res.sym} -280 400 0 0 {name=rhg value=1k m=1}
C {lab_pin.sym} -280 370 0 1 {name=p38 lab=hgsrc}
C {lab_pin.sym} -280 430 0 1 {name=p39 lab=hg}
C {vsource.sym} -200 400 0 0 {name=ven value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -200 370 0 0 {name=p40 lab=ensrc}
C {lab_pin.sym} -200 430 0 0 {name=p41 lab=0}
C {res.sym} -120 400 0 0 {name=ren value=1k m=1}
C {lab_pin.sym} -120 370 0 1 {name=p42 lab=ensrc}
C {lab_pin.sym} -120 430 0 1 {name=p43 lab=en}
C {vsource.sym} -40 400 0 0 {name=vlp value=0 savecurrent=false}
C {lab_pin.sym} -40 370 0 0 {name=p44 lab=lpsrc}
C {lab_pin.sym} -40 430 0 0 {name=p45 lab=0}
C {res.sym} 40 400 0 0 {name=rlp value=1k m=1}
C {lab_pin.sym} 40 370 0 1 {name=p46 lab=lpsrc}
C {lab_pin.sym} 40 430 0 1 {name=p47 lab=lp}
C {code_shown.sym} 620 -460 0 0 {name=SETUP only_toplevel=true
value="tcleval(* tt models as signoff includes them, the blocks and the bench network
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_global.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/corners/tt.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $::env(PDK_ROOT)/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
.include [file normalize [xschem get current_dirname]/../ip/gb_gm.spice]
.include [file normalize [xschem get current_dirname]/../ip/gb_casc.spice]
.include [file normalize [xschem get current_dirname]/../ip/gb_cb.spice]
.include [file normalize [xschem get current_dirname]/../ip/gb_bias.spice]
.include [file normalize [xschem get current_dirname]/../ip/gb_load.spice]
.include [file normalize [xschem get current_dirname]/../ip/gb_ctrl.spice]
.include [file normalize [xschem get current_dirname]/../bench/lib/gb_network.spice]
)"}
C {code_shown.sym} 620 -60 0 0 {name=RUN only_toplevel=true
value=".control
set num_threads=1
ac lin 61 2.3e9 2.6e9
let gain_db = db(v(rfout))
let s11_db = db(v(port) - 1)
meas ac gain_hg_db find gain_db at=2.45e9
meas ac s11_at_db find s11_db at=2.45e9
meas ac s11_hg_db max s11_db from=2.4e9 to=2.5e9
echo tb gain_hg_db = $&gain_hg_db
echo tb s11_2g45_db = $&s11_at_db
echo tb s11_hg_db = $&s11_hg_db
.endc"}
