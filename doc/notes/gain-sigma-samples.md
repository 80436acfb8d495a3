# DC-gain mismatch over 30 and 300 samples

The gain bench was run at tt on the schematic with the sign-off's 30 fixed seeds and with 300
(`signoff sim signoff/saptrel.toml gain --corner tt` and the same with `--samples 300`, or `make gain300`).

| Samples | Range of gain_db | Sigma |
|---|---|---|
| 30 | -0.518 to +0.706 dB | 0.2998 dB |
| 300 | -0.908 to +0.833 dB | 0.3070 dB |

The 30-sample figure meets the specification's 0.3 dB by 0.2 mdB, and the 300-sample figure misses it. The design
target of 0.25 dB (0.0285 in ln(gain)) is not reached, so the mismatch budget of the architecture does not hold for
the present sizes. Several kit devices whose matching enters the gain are still written with m= (the transconductor's
tails and mirrors, the reference's mirrors, the DAC's arrays), and copies made with m share one mismatch draw, so
these figures do not yet include those devices' spread either. The 300-sample miss stands in signoff/pending.

## After the repairs

The transconductor and the reference now use repeated instances, and the core's pfet folds were enlarged
(gain-sigma-fold-mirrors.md). The same commands, on the extracted core, gave the following.

| Samples | Corner | Range of gain_db | Sigma |
|---|---|---|---|
| 30 | tt | -0.164 to +0.574 dB | 0.166 dB |
| 30 | ss_cold | -0.228 to +0.587 dB | 0.182 dB |
| 30 | ff_hot | -0.154 to +0.485 dB | 0.145 dB |
| 300 | tt | -0.551 to +0.758 dB | 0.206 dB |

Both meet 0.3 dB, and the 300-sample figure also meets the design target of 0.25 dB.
