# Saptrel

Saptrel is an analog hard macro for SKY130: an 8.0 kHz second-order Butterworth low-pass for the anti-alias band of a
voice front end. It is a current-mode dynamic translinear filter in weak-inversion nfet_01v8, with a PTAT reference and
a 5-bit trim DAC that set its bias, a degenerated transconductor at the input and a transimpedance amplifier that
drives a 5 pF ADC sampling load. The cutoff is trimmed once in production.

```
            +--------------+ iref  +-----------------+ Io sinks
            | saptrel_ptat |------>| saptrel_trimdac |-----------------+
            +--------------+       +-----------------+                 v
                   | ibias        ^ trim4..trim0              +-----------------+
  vin, vcm --> +------------+  iin = Idc + Gm (vin - vcm)     |  saptrel_core   | iout  +-------------+
               | saptrel_gm |-------------------------------->|  loops, C1, C2  |------>| saptrel_tia |--> vout
               +------------+ ------------- idc replica ------------------------------->|  Rf, Cf     |   5 pF
                                                              +-----------------+       +-------------+
```

## 1 Results

The table below holds the figures measured so far. Each comes from the schematic (no block is drawn yet) and names
the run that made it. Every other row of the specification is still open and stands in signoff/pending with its reason.

| Row | Figure | Limit | Run |
|---|---|---|---|
| main_tt | 26.1 dB rejection of 32 kHz against 1 kHz, trimmed at code 15 | at least 21 dB | `signoff sim signoff/saptrel.toml main --corner tt`, schematic |

## 2 Use

Two commands do all set-up on a fresh machine, from the project's root:

| Command | What it runs |
|---|---|
| `make` | the typical-corner benches and their table |
| `make check` | pytest and the whole `signoff run signoff/saptrel.toml`, as CI does |

The project needs ngspice, the SKY130 kit under `PDK_ROOT` and `signoff`, the project's sign-off command. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list.

The production trim runs alone as `python3 -m saptrel.trim` (typical models, 27 C, 1.8 V). It prints each code it
tries with its two gains and the plot they came from, then the trimmed code.

## 3 Layout of the project

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level `saptrel.spice` with estimated wire loads |
| saptrel/ | the trim procedure, the tone measurement and the whole-macro benches |
| benches/ | plain ngspice decks of the sign-off, and block decks under benches/blocks/ |
| scripts/gmid_sweep.py | gm/ID tables of nfet_01v8 and pfet_01v8 swept from the kit (`make gmid`, into build/gmid) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/notes/ | one note a design failure, with its cause and fix |
| tests/ | pytest cases; inputs the tests write go in tests/cases/ |
