# Capacitor array spine

In the first extraction six C2 units of the top active row formed a net of their own. Their bottom plates reach the
met3 bus in the top row gap, whose jog lands on the ioo spine, but the spine stopped at the gap below. Both spines of
the array (n and ioo) now run past the top gap. LVS then put all 44 units of C2 on ioo.
