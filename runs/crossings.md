<!-- Written by make crossings from the files of signoff run. Do not edit. -->

# gamma-boost at the range crossings

Command: signoff run sweeps/crossings.toml --only spec, on the extracted core.

date: Thu Dec 24 08:12:31 UTC 2026  
commit: b205dcd  
changed:   
wall time: 3067 s  
verdict: SIGNOFF PARTIAL crossings (not signed off): 1 passed; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults

## Rows, worst over every corner and crossing

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain voltage gain at 2.45 GHz, half the open-circuit 50-ohm source voltage to the mixer input (extracted) | at least 11 | 19.455 | dB | ss_hot | 19.455 | 22.655 | met |
| High-gain S11, worst over 2.4 to 2.5 GHz (extracted) | at most -7 | -10.925 | dB | ff_hot_low | -11.986 | -10.925 | met |
| High-linearity S11, worst over 2.4 to 2.5 GHz (extracted) | at most -6 | -10.018 | dB | ss_hot | -10.657 | -10.018 | met |
| High-gain noise figure at 2.45 GHz from .noise, 50-ohm source noise at 290 K (extracted) | at most 5 | 4.0018 | dB | ss_hot | 1.865 | 4.0018 | met |
| High-gain gain less high-linearity gain at 2.45 GHz (extracted) | at least 6, at most 10 | 7.2466 | dB | ss_hot | 7.2466 | 8.5955 | met |
| High-gain Rollett K, least value over 0.1 to 10 GHz (extracted) | at least 1 | 2.2222 |  | ff_cold | 2.2222 | 5.6015 | met |
| High-linearity Rollett K, least value over 0.1 to 10 GHz (extracted) | at least 1 | 12.133 |  | ff_cold | 12.133 | 21.517 | met |
| High-gain IIP3, tones at 2.449 and 2.451 GHz (model) | at least -12 | -2.7955 | dBm | ff_cold | -2.7955 | 0.96195 | met |
| High-gain power from the supply, mirror reference included (transistors) | at most 12 | 9.1361 | mW | tt | 9.1361 | 9.1361 | met |
| High-linearity IIP3 above high-gain IIP3 (model, stretch) | at least 3 | 3.4524 | dB | ff_passives_high | 3.4524 | 4.5335 | met (stretch) |
| Model against extracted transistors, gain at 2.45 GHz, high-gain, magnitude of the difference | at most 1 | 0.02306 | dB | ff_hot_low | 0.00023 | 0.02306 | met |
| Model against extracted transistors, gain at 2.45 GHz, high-linearity, magnitude of the difference | at most 1 | 0.0084 | dB | ss_passives_low | 0.00017 | 0.0084 | met |
| Whole circuit in transient from a supply ramp: high-gain gain of a -30 dBm 2.45 GHz tone (transistors) | at least 11 | 21.112 | dB | tt | 21.112 | 21.112 | met |
| Whole circuit in transient from a supply ramp: high-gain gain of a -30 dBm 2.45 GHz tone, every corner (transistors) | at least 11 | 19.441 | dB | ss_hot | 19.441 | 22.643 | met |
| High-gain gain at 2.45 GHz over 20 fixed-seed mismatch samples (extracted) | at least 11 | 20.83 | dB | tt sample 20 | 20.83 | 21.329 | met |
| High-gain less high-linearity gain over 20 fixed-seed mismatch samples (extracted) | at least 6, at most 10 | 7.8643 | dB | tt sample 7 | 7.8643 | 7.9944 | met |
| High-gain less high-linearity gain with the mode pin driven high at 1.2 V only (extracted) | at least 6, at most 10 | 7.22 | dB | ss_hot | 7.22 | 8.5968 | met |
| High-gain less high-linearity gain of the -30 dBm tone across the mode edge in the transient (transistors) | at least 6, at most 10 | 7.2475 | dB | ss_hot | 7.2475 | 8.5897 | met |
| Time from the mode edge until the high-linearity tone amplitude stays within 0.5 dB of its final value (transistors) | at most 300 | 180 | ns | ff_passives_high | 100 | 180 | met |
| High-gain \|S11 S22 - S12 S21\|, largest value over 0.1 to 10 GHz, companion of k_hg (extracted) | at most 1 | 0.98602 |  | ss_passives_low | 0.98436 | 0.98602 | met |
| High-linearity \|S11 S22 - S12 S21\|, largest value over 0.1 to 10 GHz, companion of k_hl (extracted) | at most 1 | 0.98774 |  | ff_hot_low | 0.98529 | 0.98774 | met |
| Power-down supply current, en low, reference off and left on, lp and hg each high and low, largest case (extracted) | at most 1 | 0.0018727 | uA | ff_hot_low | 0.00013993 | 0.0018727 | met |
| Power-down reference-pin current with the reference left on, largest case (extracted) | at most 1 | 0.10808 | uA | ff_passives_high | 0.0027376 | 0.10808 | met |
| Time from the en edge, reference on at the same edge, until the high-gain tone stays within 0.5 dB of its final value (extracted) | at most 1000 | 580 | ns | ss_cold | 280 | 580 | met |
| Low-power voltage gain at 2.45 GHz, half the open-circuit source voltage to the mixer input (extracted) | at least 11 | 14.393 | dB | ss_hot | 14.393 | 16.034 | met |
| Low-power S11, worst over 2.4 to 2.5 GHz (extracted) | at most -7 | -13.49 | dB | ff_cold | -19.334 | -13.49 | met |
| Low-power noise figure at 2.45 GHz, 50-ohm source noise at 290 K (extracted) | at most 5 | 4.5982 | dB | ss_hot | 2.2494 | 4.5982 | met |
| Low-power Rollett K, least value over 0.1 to 10 GHz (extracted) | at least 1 | 3.8748 |  | ff_cold | 3.8748 | 8.9294 | met |
| Low-power \|S11 S22 - S12 S21\|, largest value over 0.1 to 10 GHz (extracted) | at most 1 | 0.98853 |  | ss_passives_low | 0.98542 | 0.98853 | met |
| Low-power power from the supply, reference, feeds and pin drivers included (transistors) | at most 5.5 | 5.0396 | mW | tt | 5.0396 | 5.0396 | met |
| Model against extracted transistors, gain at 2.45 GHz, low-power, magnitude of the difference | at most 1 | 0.00748 | dB | ff_hot_low | 0.00084 | 0.00748 | met |
| Time from the high-gain to low-power edge until the low-power tone stays within 0.5 dB of its final value (transistors) | at most 300 | 40 | ns | tt | 20 | 40 | met |

## Every run

```
row,where,value,unit,netlist
gain_hg,tt,21.1174,dB,configured
gain_hg,ss_hot,19.4549,dB,configured
gain_hg,ff_cold,22.6549,dB,configured
gain_hg,ss_cold,20.3883,dB,configured
gain_hg,ff_hot_low,20.8011,dB,configured
gain_hg,ss_passives_low,21.0844,dB,configured
gain_hg,ff_passives_high,21.3169,dB,configured
s11_hg,tt,-11.8849,dB,configured
s11_hg,ss_hot,-11.3816,dB,configured
s11_hg,ff_cold,-11.1103,dB,configured
s11_hg,ss_cold,-11.9461,dB,configured
s11_hg,ff_hot_low,-10.9245,dB,configured
s11_hg,ss_passives_low,-11.9865,dB,configured
s11_hg,ff_passives_high,-11.816,dB,configured
s11_hl,tt,-10.2723,dB,configured
s11_hl,ss_hot,-10.0181,dB,configured
s11_hl,ff_cold,-10.4989,dB,configured
s11_hl,ss_cold,-10.2497,dB,configured
s11_hl,ff_hot_low,-10.251,dB,configured
s11_hl,ss_passives_low,-10.6572,dB,configured
s11_hl,ff_passives_high,-10.496,dB,configured
nf_hg,tt,2.89577,dB,configured
nf_hg,ss_hot,4.00176,dB,configured
nf_hg,ff_cold,1.86497,dB,configured
nf_hg,ss_cold,2.59944,dB,configured
nf_hg,ff_hot_low,3.1733,dB,configured
nf_hg,ss_passives_low,3.36951,dB,configured
nf_hg,ff_passives_high,2.23692,dB,configured
gain_step,tt,7.94622,dB,configured
gain_step,ss_hot,7.24663,dB,configured
gain_step,ff_cold,8.59547,dB,configured
gain_step,ss_cold,7.7192,dB,configured
gain_step,ff_hot_low,7.94846,dB,configured
gain_step,ss_passives_low,8.03949,dB,configured
gain_step,ff_passives_high,7.75889,dB,configured
k_hg,tt,3.6106,,configured
k_hg,ss_hot,5.60149,,configured
k_hg,ff_cold,2.22224,,configured
k_hg,ss_cold,4.58314,,configured
k_hg,ff_hot_low,3.23195,,configured
k_hg,ss_passives_low,3.25634,,configured
k_hg,ff_passives_high,3.5391,,configured
k_hl,tt,16.2689,,configured
k_hl,ss_hot,21.5167,,configured
k_hl,ff_cold,12.1332,,configured
k_hl,ss_cold,20.7252,,configured
k_hl,ff_hot_low,14.1292,,configured
k_hl,ss_passives_low,14.1015,,configured
k_hl,ff_passives_high,17.1293,,configured
iip3_hg,tt,-1.00449,dBm,configured
iip3_hg,ss_hot,-0.553589,dBm,configured
iip3_hg,ff_cold,-2.79552,dBm,configured
iip3_hg,ss_cold,-1.76153,dBm,configured
iip3_hg,ff_hot_low,0.961948,dBm,configured
iip3_hg,ss_passives_low,0.655307,dBm,configured
iip3_hg,ff_passives_high,-2.70354,dBm,configured
power_hg,tt,9.13609,mW,configured
iip3_step,tt,4.01666,dB,configured
iip3_step,ss_hot,4.10835,dB,configured
iip3_step,ff_cold,3.93866,dB,configured
iip3_step,ss_cold,3.59151,dB,configured
iip3_step,ff_hot_low,4.53353,dB,configured
iip3_step,ss_passives_low,4.14704,dB,configured
iip3_step,ff_passives_high,3.45242,dB,configured
model_gain_hg,tt,0.00023,dB,configured
model_gain_hg,ss_hot,0.00768,dB,configured
model_gain_hg,ff_cold,0.00173,dB,configured
model_gain_hg,ss_cold,0.00083,dB,configured
model_gain_hg,ff_hot_low,0.02306,dB,configured
model_gain_hg,ss_passives_low,0.00754,dB,configured
model_gain_hg,ff_passives_high,0.00047,dB,configured
model_gain_hl,tt,0.0003,dB,configured
model_gain_hl,ss_hot,0.001,dB,configured
model_gain_hl,ff_cold,0.00102,dB,configured
model_gain_hl,ss_cold,0.00201,dB,configured
model_gain_hl,ff_hot_low,0.00152,dB,configured
model_gain_hl,ss_passives_low,0.0084,dB,configured
model_gain_hl,ff_passives_high,0.00017,dB,configured
function_tt,tt,21.1119,dB,configured
function,tt,21.1119,dB,configured
function,ss_hot,19.4413,dB,configured
function,ff_cold,22.6426,dB,configured
function,ss_cold,20.3822,dB,configured
function,ff_hot_low,20.8065,dB,configured
function,ss_passives_low,21.088,dB,configured
function,ff_passives_high,21.2996,dB,configured
gain_hg_mismatch,tt sample 1,21.3287,dB,configured
gain_hg_mismatch,tt sample 2,21.1577,dB,configured
gain_hg_mismatch,tt sample 3,21.244,dB,configured
gain_hg_mismatch,tt sample 4,21.1273,dB,configured
gain_hg_mismatch,tt sample 5,20.9954,dB,configured
gain_hg_mismatch,tt sample 6,21.2638,dB,configured
gain_hg_mismatch,tt sample 7,21.1209,dB,configured
gain_hg_mismatch,tt sample 8,21.1762,dB,configured
gain_hg_mismatch,tt sample 9,20.9025,dB,configured
gain_hg_mismatch,tt sample 10,21.1149,dB,configured
gain_hg_mismatch,tt sample 11,21.1213,dB,configured
gain_hg_mismatch,tt sample 12,21.0685,dB,configured
gain_hg_mismatch,tt sample 13,21.1497,dB,configured
gain_hg_mismatch,tt sample 14,20.8469,dB,configured
gain_hg_mismatch,tt sample 15,20.9156,dB,configured
gain_hg_mismatch,tt sample 16,21.0656,dB,configured
gain_hg_mismatch,tt sample 17,20.852,dB,configured
gain_hg_mismatch,tt sample 18,21.3004,dB,configured
gain_hg_mismatch,tt sample 19,21.1312,dB,configured
gain_hg_mismatch,tt sample 20,20.8297,dB,configured
gain_step_mismatch,tt sample 1,7.95511,dB,configured
gain_step_mismatch,tt sample 2,7.94024,dB,configured
gain_step_mismatch,tt sample 3,7.93272,dB,configured
gain_step_mismatch,tt sample 4,7.96935,dB,configured
gain_step_mismatch,tt sample 5,7.93144,dB,configured
gain_step_mismatch,tt sample 6,7.94539,dB,configured
gain_step_mismatch,tt sample 7,7.86429,dB,configured
gain_step_mismatch,tt sample 8,7.98795,dB,configured
gain_step_mismatch,tt sample 9,7.89891,dB,configured
gain_step_mismatch,tt sample 10,7.94779,dB,configured
gain_step_mismatch,tt sample 11,7.93555,dB,configured
gain_step_mismatch,tt sample 12,7.99445,dB,configured
gain_step_mismatch,tt sample 13,7.94753,dB,configured
gain_step_mismatch,tt sample 14,7.92652,dB,configured
gain_step_mismatch,tt sample 15,7.96088,dB,configured
gain_step_mismatch,tt sample 16,7.93401,dB,configured
gain_step_mismatch,tt sample 17,7.89628,dB,configured
gain_step_mismatch,tt sample 18,7.95779,dB,configured
gain_step_mismatch,tt sample 19,7.96348,dB,configured
gain_step_mismatch,tt sample 20,7.94934,dB,configured
gain_step_pin,tt,7.94635,dB,configured
gain_step_pin,ss_hot,7.22004,dB,configured
gain_step_pin,ff_cold,8.59677,dB,configured
gain_step_pin,ss_cold,7.71987,dB,configured
gain_step_pin,ff_hot_low,7.9614,dB,configured
gain_step_pin,ss_passives_low,8.04789,dB,configured
gain_step_pin,ff_passives_high,7.75965,dB,configured
tran_gain_step,tt,7.946,dB,configured
tran_gain_step,ss_hot,7.2475,dB,configured
tran_gain_step,ff_cold,8.58965,dB,configured
tran_gain_step,ss_cold,7.71945,dB,configured
tran_gain_step,ff_hot_low,7.96488,dB,configured
tran_gain_step,ss_passives_low,8.04472,dB,configured
tran_gain_step,ff_passives_high,7.75176,dB,configured
settle_hl,tt,140.0,ns,configured
settle_hl,ss_hot,160.0,ns,configured
settle_hl,ff_cold,120.0,ns,configured
settle_hl,ss_cold,160.0,ns,configured
settle_hl,ff_hot_low,120.0,ns,configured
settle_hl,ss_passives_low,100.0,ns,configured
settle_hl,ff_passives_high,180.0,ns,configured
delta_hg,tt,0.985213,,configured
delta_hg,ss_hot,0.985974,,configured
delta_hg,ff_cold,0.984364,,configured
delta_hg,ss_cold,0.985262,,configured
delta_hg,ff_hot_low,0.984908,,configured
delta_hg,ss_passives_low,0.986022,,configured
delta_hg,ff_passives_high,0.985921,,configured
delta_hl,tt,0.986796,,configured
delta_hl,ss_hot,0.985288,,configured
delta_hl,ff_cold,0.987538,,configured
delta_hl,ss_cold,0.985313,,configured
delta_hl,ff_hot_low,0.987745,,configured
delta_hl,ss_passives_low,0.987167,,configured
delta_hl,ff_passives_high,0.985883,,configured
off_vdd,tt,0.000181656,uA,configured
off_vdd,ss_hot,0.000994038,uA,configured
off_vdd,ff_cold,0.000139929,uA,configured
off_vdd,ss_cold,0.000178628,uA,configured
off_vdd,ff_hot_low,0.00187274,uA,configured
off_vdd,ss_passives_low,0.000824463,uA,configured
off_vdd,ff_passives_high,0.000226312,uA,configured
off_ref,tt,0.0214498,uA,configured
off_ref,ss_hot,0.0846994,uA,configured
off_ref,ff_cold,0.00297998,uA,configured
off_ref,ss_cold,0.0629552,uA,configured
off_ref,ff_hot_low,0.00703554,uA,configured
off_ref,ss_passives_low,0.00273765,uA,configured
off_ref,ff_passives_high,0.108076,uA,configured
wake_up,tt,400.0,ns,configured
wake_up,ss_hot,560.0,ns,configured
wake_up,ff_cold,280.0,ns,configured
wake_up,ss_cold,580.0,ns,configured
wake_up,ff_hot_low,340.0,ns,configured
wake_up,ss_passives_low,360.0,ns,configured
wake_up,ff_passives_high,440.0,ns,configured
lp_gain,tt,15.4777,dB,configured
lp_gain,ss_hot,14.3935,dB,configured
lp_gain,ff_cold,16.0339,dB,configured
lp_gain,ss_cold,14.6949,dB,configured
lp_gain,ff_hot_low,15.5806,dB,configured
lp_gain,ss_passives_low,15.6994,dB,configured
lp_gain,ff_passives_high,15.0305,dB,configured
lp_s11,tt,-17.9184,dB,configured
lp_s11,ss_hot,-16.8935,dB,configured
lp_s11,ff_cold,-13.4904,dB,configured
lp_s11,ss_cold,-19.3344,dB,configured
lp_s11,ff_hot_low,-15.431,dB,configured
lp_s11,ss_passives_low,-15.9862,dB,configured
lp_s11,ff_passives_high,-19.0342,dB,configured
lp_nf,tt,3.41139,dB,configured
lp_nf,ss_hot,4.5982,dB,configured
lp_nf,ff_cold,2.24939,dB,configured
lp_nf,ss_cold,3.03548,dB,configured
lp_nf,ff_hot_low,3.69192,dB,configured
lp_nf,ss_passives_low,3.99335,dB,configured
lp_nf,ff_passives_high,2.64515,dB,configured
lp_k,tt,6.08741,,configured
lp_k,ss_hot,8.92936,,configured
lp_k,ff_cold,3.87483,,configured
lp_k,ss_cold,8.45747,,configured
lp_k,ff_hot_low,4.1039,,configured
lp_k,ss_passives_low,4.82732,,configured
lp_k,ff_passives_high,6.85902,,configured
lp_delta,tt,0.986766,,configured
lp_delta,ss_hot,0.985701,,configured
lp_delta,ff_cold,0.988177,,configured
lp_delta,ss_cold,0.985424,,configured
lp_delta,ff_hot_low,0.987901,,configured
lp_delta,ss_passives_low,0.988529,,configured
lp_delta,ff_passives_high,0.985566,,configured
lp_power,tt,5.03959,mW,configured
model_gain_lp,tt,0.00084,dB,configured
model_gain_lp,ss_hot,0.00596,dB,configured
model_gain_lp,ff_cold,0.00248,dB,configured
model_gain_lp,ss_cold,0.00173,dB,configured
model_gain_lp,ff_hot_low,0.00748,dB,configured
model_gain_lp,ss_passives_low,0.0054,dB,configured
model_gain_lp,ff_passives_high,0.00215,dB,configured
lp_settle,tt,40.0,ns,configured
lp_settle,ss_hot,20.0,ns,configured
lp_settle,ff_cold,20.0,ns,configured
lp_settle,ss_cold,40.0,ns,configured
lp_settle,ff_hot_low,20.0,ns,configured
lp_settle,ss_passives_low,40.0,ns,configured
lp_settle,ff_passives_high,20.0,ns,configured
```
