# gamma-boost transistor two-tone at tt

The drawn core, extracted with capacitance only, was run in the lumped
testbench network of `bench/twotone.sp`, with two tones at 2.449 and
2.451 GHz of equal available power from the 50 ohm source, in both modes and
at two levels per mode. The model bench then ran at the same corner, so the
two IIP3 figures and the two run times come from one run. The run was made
by `make iip3-transistor`, which started on Thu Dec 24 01:55:35 UTC 2026 on
commit 28efa50, with no change in `ip/`, `bench/`, `meas/` or `sweeps/`
beside it. The transistor bench took 2294 s of wall time for the four cases
and the post script, and the model bench 153 s. Three other runs shared the
machine's eight cores for most of that time. The figures below are copied
from the run's log (`build/iip3_transistor/run.log`).

## 1. Method

The deck starts from the operating point at the tt corner of the locked
limits (tt, 1.8 V, 27 C), through `signoff sim sweeps/iip3_transistor.toml
twotone --corner tt --samples 0`. Each case runs 1.25 us with a fixed
1.25 ps step, reltol 1e-6, vntol 1 nV and abstol 1 fA, and the window is
250 ns to 1.25 us, so every tone, product and empty bin lies on a whole
1 MHz bin. The input power of each tone is taken from the source record.
IIP3 is Pin + (Pfund - Pim3)/2, with the larger of the two products against
the mean level of the two tones in dB. The slope is that of each product
against the input power between the base level (-30 dBm per tone) and the
raised level (-25 dBm per tone).

## 2. Results

The table gives the figures of this run (extracted, tt).

| Figure | HG | HL | Limit |
|---|---|---|---|
| IIP3 at -30 dBm per tone (dBm) | -1.02 | 3.22 | HG at least -12 |
| HL less HG IIP3 (dB) | | 4.24 | at least 3 (stretch) |
| Tone gain at -30 dBm (dB) | 22.12 | 14.29 | |
| Slope, 2f1 - f2 (dB/dB) | 3.15 | 3.17 | |
| Slope, 2f2 - f1 (dB/dB) | 3.15 | 3.17 | |
| IIP3 at -25 dBm per tone (dBm) | -1.42 | 2.79 | |
| Largest empty bin against the larger product, worse level (dB) | -69.1 | -79.8 | |

The IIP3 rows of the specification are judged on the model, so these
figures stand beside them and judge nothing. Both rows would be met by the
extracted transistors at tt.

The table gives the output amplitudes at the two levels (extracted, tt).

| Mode | Pin per tone (dBm) | 2.449 GHz (mV) | 2.451 GHz (mV) | 2.447 GHz (mV) | 2.453 GHz (mV) |
|---|---|---|---|---|---|
| HG | -30.0004 | 127.70 | 127.61 | 0.1589 | 0.1613 |
| HG | -25.0003 | 225.87 | 225.72 | 0.9760 | 0.9893 |
| HL | -30.0004 | 51.81 | 51.78 | 0.02463 | 0.02466 |
| HL | -25.0004 | 91.91 | 91.86 | 0.1527 | 0.1528 |

The slopes lie 0.15 to 0.17 above 3, and IIP3 falls by 0.40 dB (HG) and
0.43 dB (HL) from the base to the raised level, which points to fifth-order
terms.

The previous run of this target, on commit 47de989, read the same
transistor figures. An earlier run on the schematic of commit f0ef762, before
the core was drawn, read HG -0.62 dBm and HL 3.38 dBm (4.00 dB apart).

## 3. Model beside the transistors

The model bench fits the polynomial model of M1 and M3 from the extracted
pair at tt and runs its two-tone in the same network, with the same tones,
step, tolerances and window, at the base level in both modes. The table
gives both (tt).

| Figure | Extracted transistors | Model | Model less transistors |
|---|---|---|---|
| HG IIP3 at -30 dBm per tone (dBm) | -1.02 | -0.61 | 0.40 |
| HL IIP3 at -30 dBm per tone (dBm) | 3.22 | 3.66 | 0.43 |
| HL less HG IIP3 (dB) | 4.24 | 4.27 | 0.03 |
| HG gain at 2.45 GHz, ac (dB) | 22.14 | 22.12 | -0.01 |
| HL gain at 2.45 GHz, ac (dB) | 14.29 | 14.15 | -0.14 |

The model reads both intercepts about 0.4 dB high. Which of its
simplifications causes that (linear capacitances, a linear output
conductance, a polynomial cut at the third order) was not studied here. Its
own intercept falls by 0.5 dB from -30 to -25 dBm per tone (the datasheet's
two-tone curve, `make datasheet` on commit 28efa50), close to the 0.40 dB of
the transistors, so the degeneration loop turns its cubics into higher
orders much as it does for the transistors.

The table gives the run times of one two-tone case, each with the analysis
of its record.

| Run | Wall time of one case (s) |
|---|---|
| Transistors, a quarter of the four-case bench | 573.5 |
| Model, high gain | 77.2 |
| Model, high linearity | 71.6 |

One transistor case took 7.71 times as long as the mean model case. The
model keeps the extracted devices of the rest of the core, with the fingers
of each group merged into one device, so it evaluates five transistors of
the core where the transistor run evaluates about one hundred.

## 4. Numerical floor

The floor was studied on the schematic, before the core was drawn.
The bins at 2.448, 2.450 and 2.452 GHz hold no intermodulation product of
any order, so they show the floor of the integration and of the settling.
The largest of them lies 90 dB (HG) and 71 dB (HL) below the larger product
at the base level, and 66 dB (HG) below it at the raised level. A floor
66 dB down moves a product by at most 0.005 dB.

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
empty bins stayed low. With the tight tolerances 2.5 and 1.25 ps agree within 0.006 dB. At
2.5 ps the linearized source tones read 0.001 dB low, which shows points off
the output grid, and the empty bins rose, so the bench uses 1.25 ps. The
same pair of runs in HL, on the circuit of commit dbfd9f9, gave 3.210 and
3.174 dBm.

On the circuit of commit 3ae5037, before the steer and HL changes that
followed it, the converged HG figure of -0.92 dBm agrees with the -0.97 dBm of
the design review (R1). HL was not run on that circuit here.
