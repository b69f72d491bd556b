# gamma-boost model with and without the body and output terms

The model of M1 and M3 was fitted from the extracted pair at ss_hot (ss,
1.62 V, 85 C, res and cap high) and run in the lumped testbench network
twice. The full model holds M1's body terms in vbs (first to third order,
with the cross terms in vgs and vbs) and the output conductance of both
halves. The plain model sets those terms to zero and keeps the rest of the
fit. The runs were made by `make model-terms`, which started on Thu Dec 24
01:55:35 UTC 2026 on commit 28efa50 with no change in `ip/`, `bench/`,
`meas/` or `sweeps/` beside it, through `signoff sim
sweeps/model_terms.toml` with the benches `model_full` and `model_plain`.
The figures are copied from the run's log (`build/model_terms/run.log`).

## 1. Agreement

The table gives the model's gain against the extracted transistors at
2.45 GHz, ss_hot.

| Figure | Full model | Plain model | Limit |
|---|---|---|---|
| HG gain, transistors (dB) | 20.742 | 20.742 | |
| HG gain, model (dB) | 20.729 | 20.928 | |
| HG gain error, magnitude (dB) | 0.013 | 0.186 | at most 1 |
| HL gain, transistors (dB) | 13.961 | 13.961 | |
| HL gain, model (dB) | 13.823 | 14.008 | |
| HL gain error, magnitude (dB) | 0.138 | 0.047 | at most 1 |
| d of the model less that of the transistors, HG (mV) | 0.13 | 0.14 | |

The fit gave gm of 20.80 mS for M1 and 22.57 mS for M3, gmb of 3.78 mS and
gds of 0.96 mS for M1, at drain currents of 2.26 and 2.60 mA.

## 2. Reading

In high gain the body and output terms are worth 0.17 dB, inside the 0.15
to 0.8 dB that the plan's review estimated. Without them the model reads
high, because M1's source swings with the signal and its body effect takes
away part of its drive.

In high linearity the plain model happens to sit closer. The model is
fitted at the high-gain operating point, and d rises by about 47 mV when M4
shares the current. The full model carries that shift only through its
linear output conductance, and the gm of both halves also rises a little
with their drain voltage, which no term of the model holds. That leaves
0.14 dB, and in the plain model the missing body term offsets it. Neither
figure comes near the 1 dB limit. The two-tone was not run here.
