# gamma-boost differential model: halves against the whole cell at tt

The model bench of the differential cell fits each half's input pair at its
own operating point and runs its two-tone on one half behind 25 ohm into half
of the quad. It was run twice on the drawn cell, extracted with capacitance
only, at tt (tt, 1.8 V, 27 C, seed 1, no mismatch). The first run went
through `signoff sim` and judged the rows. The second ran the same command by
hand with `--whole yes`, which also runs the whole cell (both halves, the
balun and the full quad) on the model and on the transistors. Both ran on
Thu Dec 24 2026 in a copy of commit 042ad2f (`rsync -a --exclude .git`,
then `make layout`) with the changes of section 1. The later commits up to
1208089 change only the README, documents and a comment in
`ip/gb_cb_diff.spice`, so the circuit is the same. Each ngspice ran
single-threaded and the bench ran at most two at once. Runs 0 and 1
shared the machine's eight cores with a whole sign-off run of the
differential configuration (three benches at once, up to six ngspice), so
their wall times are longer than an idle machine's. The later runs shared
it only with this record's own scratch runs. The figures below are copied from the runs' logs
(`command.log` and `timing.txt` in each run's folder).

The table gives the two runs.

| Run | Command | Started (UTC) | Wall time (s) |
|---|---|---|---|
| 0, halves on the unchanged decks (section 4) | `signoff sim signoff/gamma_boost_diff.toml model --corner tt --samples 0` | 16:58:34 | 269.8 |
| 1, halves and rows | `signoff sim signoff/gamma_boost_diff.toml model --corner tt --samples 0` | 17:03:45 | 222.7 |
| 2, halves and whole cell | `tclsh bench/diff_model.tcl --whole yes` with the environment below | 17:07:47 | 334.7 |
| 3, halves at ss_hot (section 6) | `signoff sim signoff/gamma_boost_diff.toml model --corner ss_hot --samples 0` | 17:23:20 | 204.0 |
| 4, halves at ff_cold (section 6) | `signoff sim signoff/gamma_boost_diff.toml model --corner ff_cold --samples 0` | 17:26:44 | 207.0 |

Run 2 had the environment that signoff gives a command bench, with
`header.spice` and `cells.spice` (the extracted cell) copied from run 1's
folder `build/signoff/gamma_boost_diff.sim.model/spec/model/tt`:

```
SIGNOFF_DIR=$PWD/build/helper_whole/tt
SIGNOFF_HEADER=$PWD/build/helper_whole/tt/header.spice
SIGNOFF_NETLIST=$PWD/build/helper_whole/tt/cells.spice
SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_SEED=1
```

## 1. Changes in the copy

The half decks `bench/model/diff_gain.sp` and `bench/model/diff_twotone.sp`
put a second resistor of rbb_r (200 ohm) from bbp to 0 (`rhalf`). The quad of
`gb_diff_mixer` already splits its 200 ohm load at a grounded centre, and
the half keeps its own rbb_r/2 from bbp to vss, so bbp saw 66.7 ohm in place
of 100 ohm. `rhalf` was removed from both decks. Section 4 gives the figures
before the change.

`bench/diff_model.tcl` gained two checks. `::diff::spice_number` reads the
scale factors a (atto) and mil, which it read as 1 and 1e-3 before, and
`::diff::balanced_dbm` refuses an infinite intercept, which it passed on
before. The extraction writes its capacitances with exponents and every
intercept here was finite, so neither changes a figure. Run 1 read the file
before this change and run 2 after it.

## 2. Results

The table gives each half and the whole cell at tt from run 2. Gains are
from half the source's open-circuit voltage to the differential mixer input
at 2.45 GHz (ac). IIP3 is referred to the 50 ohm side of the balun, with
two tones at 2.449 and 2.451 GHz of -30 dBm each, so a half's own intercept
is raised by 10 log 2. Run 1 printed the same half figures to every digit.

| Figure | Half p | Half n | Whole cell | Half p less whole |
|---|---|---|---|---|
| HG gain, extracted transistors (dB) | 19.408 | 19.399 | 19.301 | 0.107 |
| HG gain, model (dB) | 19.410 | 19.401 | 19.304 | 0.106 |
| HG gain error, magnitude (dB) | 0.00196 | 0.00198 | 0.00319 | |
| HL gain, extracted transistors (dB) | 11.889 | 11.885 | 10.972 | 0.917 |
| HL gain, model (dB) | 11.890 | 11.886 | 10.973 | 0.918 |
| HL gain error, magnitude (dB) | 0.0012 | 0.0012 | 0.0004 | |
| HG IIP3, model (dBm) | 2.493 | 2.508 | 1.404 | 1.089 |
| HL IIP3, model (dBm) | 10.405 | 10.432 | 9.032 | 1.372 |
| HL less HG IIP3 (dB) | 7.912 | 7.923 | 7.629 | 0.283 |

Run 1 judged the rows. diff_iip3_hg was met with 2.49 dBm (the worse half,
at least -12 dBm) and diff_model_gain_hg with 0.00198 dB (the worse half, at
most 1 dB). Both halves sit at the same point in HG: M1 1.516 mA and M3
1.520 mA, gm 18.39 and 18.42 mS. The model's d equalled the transistors'
to ngspice's printed digits in both modes (op_d_error 0 mV).

The halves read higher than the whole cell throughout. The half's HG gain
is 0.11 dB high and its HG IIP3 1.09 dB high, so the row's margin is
14.5 dB on the halves and 13.4 dB on the whole cell. HL is further off, at
0.92 dB in gain and 1.37 dB in IIP3. The halves differ from each other by
at most 0.027 dB. The extraction gives them 264 and 262 elements, the
difference being wiring capacitances.

## 3. Run times

The table gives the wall time of each two-tone case with the analysis of its
record. The cases ran two at a time, one ngspice each.

| Case | Run 1 (s) | Run 2 (s) |
|---|---|---|
| Half p, HG | 98.0 | 90.0 |
| Half n, HG | 97.7 | 90.1 |
| Half p, HL | 94.4 | 81.2 |
| Half n, HL | 92.8 | 81.0 |
| Whole cell, HG | | 126.9 |
| Whole cell, HL | | 125.6 |
| Whole bench | 219.6 | 334.7 |

A whole-cell case took 1.41 (HG) and 1.55 (HL) times as long as a half's in
the same run. The bench without `--whole` runs four half cases, so
replacing them by the two whole-cell cases would save about 40 s at each
corner.

## 4. Before the change to the half decks

Run 0 was the same `signoff sim` command on the unchanged decks. Both rows
were met. The table gives
its half figures beside run 2's whole cell, whose decks `rhalf` does not
touch.

| Figure | Half p | Half n | Whole cell (run 2) |
|---|---|---|---|
| HG gain, extracted transistors (dB) | 17.556 | 17.547 | 19.301 |
| HL gain, extracted transistors (dB) | 10.092 | 10.088 | 10.972 |
| HG IIP3, model (dBm) | 1.656 | 1.670 | 1.404 |
| HL IIP3, model (dBm) | 8.048 | 8.067 | 9.032 |

With `rhalf` the half's HG gain sat 1.75 dB under the whole cell's. A
scratch ac run of half p without `rhalf` read 19.408 dB, as run 2 did. The
sign-off run of the differential configuration on commit 483626a also used
the unchanged decks (HG 1.66 and 1.67 dBm at tt).

## 5. Where the differences come from

Scratch decks, edited copies of run 2's decks and netlists with the same
cards, nodesets, step and tolerances, were run once each on half p and the
whole cell in HG. The table gives their figures (extracted transistors for
the gain, model for IIP3, tt).

| Variant | HG gain (dB) | HG IIP3 (dBm) |
|---|---|---|
| Half p, bench deck (run 2) | 19.408 | 2.493 |
| Half p, every net shared by the halves but vdd and vss, to vss through 1 F | 19.485 | 2.407 |
| Half p, quad's off switches to the inverse of rfout and bbp (VCVS) | 19.379 | 2.378 |
| Half p behind the differential-mode half of the balun | 19.084 | 2.489 |
| Whole cell, bench deck (run 2) | 19.301 | 1.404 |
| Whole cell, two antiphase sources behind 25 ohm in place of the balun | 19.601 | 1.692 |

The differential-mode half of the balun is its primary halved (4 nH, half
the series loss) coupled to one secondary half with the other's mutual
added (3.96 nH), with k 0.985. In HL the same two runs read 10.911 dB (half
p behind the balun's half) against 10.972 dB, and 11.939 dB (whole cell,
antiphase sources) against 11.889 dB.

The HL gain difference is the balun. The half deck drives the half from an
ideal 25 ohm source, while LG was centred against the balun's 8 nH
magnetising inductance, and with the balun's half in front the half reads
within 0.06 dB of the whole cell in HL and 0.22 dB under it in HG.

The IIP3 difference is mostly not the balun. With antiphase sources the
whole cell still reads 0.80 dB under half p in HG. The shared nets held at
ground (0.09 dB) and the quad's off switches (0.12 dB) explain little of
it, and about 0.6 dB is not located. The HL IIP3 variants were not run.

## 6. Other corners after the change

Runs 3 and 4 repeated run 1 at the other two corners of the configuration,
ss_hot (ss, 1.62 V, 85 C, res and cap high) and ff_cold (ff, 1.98 V, -40 C,
res and cap low). Both rows were met at both. The table gives their half
figures beside those of the sign-off run on commit 483626a, which used the
unchanged decks (model, extracted transistors for the gain error).

| Figure | ss_hot, p and n | ss_hot on 483626a | ff_cold, p and n | ff_cold on 483626a |
|---|---|---|---|---|
| HG IIP3 (dBm) | 1.92, 1.94 | 1.02, 1.03 | 2.53, 2.55 | 1.95, 1.97 |
| HL IIP3 (dBm) | 8.62, 8.64 | 6.65, 6.67 | 12.47, 12.49 | 10.44, 10.48 |
| HL less HG IIP3 (dB) | 6.70, 6.70 | | 9.94, 9.94 | |
| HG gain error, magnitude (dB) | 0.0037, 0.0037 | 0.004, 0.004 | 0.0015, 0.0016 | 0.001, 0.002 |
| HL gain error, magnitude (dB) | 0.0011, 0.0106 | | 0.0011, 0.0011 | |
| HG gain, extracted transistors (dB) | 18.68, 18.67 | | 20.46, 20.46 | |

The change raises the HG intercept of the halves by 0.6 to 0.9 dB and the
HL intercept by 2.0 to 2.4 dB over the three corners. The whole cell was
not run at these corners.

## 7. Not run

- The whole cell's two-tone on transistors. The comparison is model
  against model.
- LP, which the model bench of the differential cell does not fit.
- The schematic (`--schematic`) and mismatch samples.
