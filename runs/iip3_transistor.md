# gamma-boost transistor two-tone at tt and ff_cold

The drawn core, extracted with capacitance only, was run in the lumped
testbench network of `bench/twotone.sp`, with two tones at 2.449 and
2.451 GHz of equal available power from the 50 ohm source. Each of the
eight cases (two corners, HG and HL, -30 and -25 dBm per tone) was its own
run with one ngspice thread, all eight side by side. The model bench then
ran at the same corners.

The transistor cases were run by `make iip3-transistor`, which started on
Thu Dec 24 20:05:57 UTC 2026 on commit 4220f55 with the one-case deck, its
post script, the record script and the two-corner configuration as local
changes (committed after as d9927b6, with no change to the circuit). The
eight cases took 1518 s of wall time together, while two other workers
shared the machine's eight cores. The model bench of that run held the
cubic pair. After the model gained its new terms, the model half of the
target was run again on commit 8018c5b with the target's own commands
(`signoff sim sweeps/iip3_transistor.toml model --corner tt,ff_cold`, then
`meas/iip3_record.tcl` on both folders), in 214 s. The figures below are
copied from those logs (`build/iip3_transistor/run.log` and `run2.log`).

## 1. Method

Each case starts from the operating point of its corner of the locked
limits (tt: 1.8 V, 27 C; ff_cold: ff, 1.98 V, -40 C, res and cap low),
through `signoff sim sweeps/iip3_transistor.toml twotone --corner tt,ff_cold
--samples 0 --at mode_hg=1,0 --at tone_dbm=-30,-25`. A case runs 1.25 us
with a fixed 1.25 ps step, reltol 1e-6, vntol 1 nV and abstol 1 fA, and the
window is 250 ns to 1.25 us, so every tone, product and empty bin lies on a
whole 1 MHz bin. The input power of each tone is taken from the source
record. IIP3 is Pin + (Pfund - Pim3)/2, with the larger of the two products
against the mean level of the two tones in dB. The slope is that of each
product between the two levels. The case times come from the run folders'
command files.

## 2. Transistor results

The table gives the figures of the extracted transistors.

| Figure | HG tt | HL tt | HG ff_cold | HL ff_cold |
|---|---|---|---|---|
| IIP3 at -30 dBm per tone (dBm) | -0.84 | 3.26 | -3.38 | 0.90 |
| IIP3 at -25 dBm per tone (dBm) | -1.18 | 2.78 | -3.48 | 0.78 |
| HL less HG IIP3 at -30 dBm (dB) | | 4.10 | | 4.27 |
| Tone gain at -30 dBm (dB) | 21.10 | 13.16 | 22.61 | 14.04 |
| Slope, 2f1 - f2 (dB/dB) | 3.13 | 3.19 | 3.02 | 3.04 |
| Slope, 2f2 - f1 (dB/dB) | 3.13 | 3.19 | 3.02 | 3.03 |
| Largest empty bin against the larger product, worse level (dB) | -65.2 | -74.1 | -64.4 | -46.8 |

The IIP3 rows of the specification are judged on the model, so these
figures stand beside them and judge nothing. The HG row (at least -12 dBm)
keeps 8.6 dB of margin on the transistors at ff_cold, and the HL step
(at least 3 dB, stretch) is met at both corners.

The HL case at ff_cold and -25 dBm has its floor 46.8 dB below the product,
against 64 to 93 dB in the other cases. A floor that high can move the
product by up to 0.04 dB, so that figure carries about that much
uncertainty. Its cause was not looked into.

The table gives the output amplitudes (extracted).

| Corner | Mode | Pin per tone (dBm) | 2.449 GHz (mV) | 2.451 GHz (mV) | 2.447 GHz (mV) | 2.453 GHz (mV) |
|---|---|---|---|---|---|---|
| tt | HG | -30.0004 | 113.62 | 113.50 | 0.13656 | 0.13781 |
| tt | HG | -25.0003 | 201.09 | 200.88 | 0.82787 | 0.83430 |
| tt | HL | -30.0004 | 45.538 | 45.497 | 0.021480 | 0.021394 |
| tt | HL | -25.0001 | 80.774 | 80.700 | 0.13456 | 0.13398 |
| ff_cold | HG | -30.0004 | 135.01 | 135.04 | 0.29204 | 0.29375 |
| ff_cold | HG | -25.0003 | 237.28 | 237.35 | 1.6606 | 1.6717 |
| ff_cold | HL | -30.0004 | 50.344 | 50.348 | 0.040944 | 0.040929 |
| ff_cold | HL | -25.0003 | 89.106 | 89.113 | 0.23530 | 0.23474 |

At tt the slopes lie 0.13 to 0.19 above 3 and the intercept falls by 0.34
(HG) and 0.48 dB (HL) from the base to the raised level. At ff_cold the
slopes sit within 0.04 of 3 and the fall is 0.10 and 0.11 dB.

## 3. Model beside the transistors

The model bench fits the pair model of M1 and M3 from the extracted pair at
each corner and runs its two-tone in the same network, with the same tones,
step, tolerances and window, at both levels in both modes
(`--levels -25 --hl-levels -25`). The pair now holds every order to the
fifth in vgs and vbs and the drain terms of a second grid, as the note on
the pair model at the fast corner describes. The table gives the model's
IIP3 and its difference from the transistors (model, dBm, and model less
transistors, dB).

| Corner | Mode | -30 dBm per tone | -25 dBm per tone |
|---|---|---|---|
| tt | HG | -1.15 (-0.31) | -1.31 (-0.13) |
| tt | HL | 2.87 (-0.39) | 2.55 (-0.24) |
| ff_cold | HG | -3.55 (-0.18) | -3.57 (-0.09) |
| ff_cold | HL | 0.68 (-0.21) | 0.61 (-0.17) |

Every intercept lies within 0.5 dB of the transistors, and the model now
reads low at both corners. With the cubic pair (the model of the first run,
same transistor cases) the differences at -30 dBm were -0.16 (HG) and -0.25
(HL) at tt and +0.58 and +0.25 dB at ff_cold, so HG at ff_cold was 0.58 dB
optimistic. The model's HL less HG step reads 4.02 dB at tt and 4.23 dB at
ff_cold, against 4.10 and 4.27 dB on the transistors.

The gain agreement rows stay met. The table gives them for the new model
(magnitude of model less transistors at 2.45 GHz, dB, limit 1 dB).

| Corner | HG | HL | LP |
|---|---|---|---|
| tt | 0.00023 | 0.0003 | 0.00084 |
| ff_cold | 0.00173 | 0.00102 | 0.00248 |

The table gives the run times of one two-tone case, each its own ngspice.

| Run | Wall time of one case (s) |
|---|---|
| Transistors, mean of the eight cases, eight side by side | 1484 |
| Model, mean of the four base-level cases (HG and HL, both corners) | 93.5 |

One transistor case took 15.9 times as long as the mean model case. The
two figures come from different loads on the machine (eight transistor
runs at once against four model runs), so the ratio is that of these runs
and not of the simulators alone. The model keeps the extracted devices of
the rest of the core, with the fingers of each group merged into one
device.

## 4. Numerical floor

The floor was studied on the schematic, before the core was drawn.
The bins at 2.448, 2.450 and 2.452 GHz hold no intermodulation product of
any order, so they show the floor of the integration and of the settling.
The step and tolerances were chosen from single-case runs of the HG base
level on the circuit of commit 3ae5037, with the same network and window in
a scratch deck. The table gives their intercepts.

| Internal step (ps) | Tolerances | IIP3 (dBm) | Empty bins below the products (dB) |
|---|---|---|---|
| 5 | reltol 1e-4, default vntol | -0.956 | 93 |
| 2.5 | reltol 1e-5, default vntol | -0.919 | 86 |
| 1.25 | reltol 1e-5, default vntol | -0.879 | 89 |
| 0.625 | reltol 1e-5, default vntol | -0.774 | 91 |
| 2.5 | reltol 1e-6, vntol 1 nV, abstol 1 fA | -0.914 | 62 |
| 1.25 | reltol 1e-6, vntol 1 nV, abstol 1 fA | -0.920 | 102 |

With the default vntol of 1 uV the products did not converge with the step.
The 2f1 - f2 product moved by 0.8 dB between 5 and 0.625 ps, although the
empty bins stayed low. With the tight tolerances 2.5 and 1.25 ps agree
within 0.006 dB. At 2.5 ps the linearized source tones read 0.001 dB low,
which shows points off the output grid, and the empty bins rose, so the
bench uses 1.25 ps.
