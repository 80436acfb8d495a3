# Core folds out of headroom at ss_cold

The branch table of doc/headroom.rst (`make headroom`, gm/ID tables of the kit at ss_cold, code 31) leaves 12 of
40 branches under 100 mV, and an operating point of the whole schematic at ss_cold, code 31, with vin held at
vcm - 0.2 V, vcm and vcm + 0.2 V agrees on each of them. The cascodes xmcx1, xmcx2 and xmco keep 154, 37 and 4 mV
across them, xmpbc1 to xmpbc3 of the bias fold 9 to 19 mV, and xmcq2 6 to 17 mV. The self-biased folds of Ix and
Iout hold a full pfet Vsg (1.03 V) and the resistor drop (0.28 V) over the nfet stack, which is the pfet-diode case
that finding R7 rules out, and xmcq2 sits between x and t, two nodes at the same current density, so it has no Vds
even at rest. The fix is a nullor-driven fold, or cascode gates taken from a fixed branch, with the branch table
rerun at code 31 and at the full-scale peaks. It is not done yet, and the misses stand in signoff/pending.

The branch table was later replaced by a simulation of the whole schematic (doc/headroom.rst, `make headroom`), and
the fold resistors were shortened (core-fold-resistor-headroom.md). The misses that remain are listed there.
