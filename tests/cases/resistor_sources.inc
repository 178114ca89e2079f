* ==========================================================================
* resistor_sources.inc   kit resistors driven by exact currents
* ==========================================================================

* 2.4 mA in each of two copies of 2 um, at the rppd rating
iwide   0      nwide  4.8m
xrwide  nwide  0      0      rppd          w=2u    l=4.55u   m=2

* 0.6 mA through three bends of 0.5 um, twice the rhigh rating
ilong   0      nlong  0.6m
xrlong  nlong  0      0      rhigh         w=0.5u  l=10u     b=3

* 5.1 mA through the 17 contacts at each end, at the rsil rating
ifoot   0      nfoot  5.1m
xrfoot  nfoot  0      0      rsil          w=6u    l=1.7u

* 2.4 mA in two copies of a cell holding one 1 um rppd, at its rating
.subckt sink top vss
xrunit  top    vss    vss    rppd          w=1u    l=5u
.ends sink
ipair   0      npair  2.4m
xpair   npair  0      sink   m=2
