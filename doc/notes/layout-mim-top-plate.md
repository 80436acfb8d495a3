# Wiring capacitance across C1 and C2

With a full met4 square on every capm, as the kit's own MIM cell draws it, Magic's extraction of the core reported
17.0 pF of wiring capacitance, 3.47 pF of it between iox and ioo and 3.42 pF between iox and n, beside C1 and C2 of
80 pF. Magic counts met4 over met3 inside the capm as overlap capacitance (84 aF/um2 and 70 aF/um of edge), although
the capm, tied to met4, lies between the two in silicon. The extracted core would then have run with C1 and C2 about
4 % too large. The top plate of each unit is now a cross of two 0.6 um met4 strips carrying its via3s. The same
extraction (`signoff run signoff/saptrel_core.toml`, capacitance only) gives 11.0 pF of wiring in all, 0.59 pF across
C2 and 0.54 pF across C1 (0.7 %).
