# Tap ring DRC

The first drawing broke li.3 and li.5 at the corners of every tap ring, in Magic's full rules and in KLayout's deck,
and nsdm.1 between neighbouring n-tap rings in KLayout's deck. The li of each side had been drawn narrower than its
tap and short of the corners, leaving 0.08 um notches and 0.04 um of li beyond the last contacts. The li now covers
each tap side in full, and cells in their own wells stand 2 um apart. Both decks then found no violation.
