.. ==========================================================================
.. offset.rst   offset before trim and the choice of the trim LSB
.. ==========================================================================

Offset before trim
==================

The offset of Ligduo is the input-referred shift of the vertex of its DC
transfer parabola at trim code 0. It was measured over 50 mismatch seeds at
tt, 27 C and 3.3 V by ``make offset-mc``, which runs the trim_range bench
with 50 samples and summarises the vertices with ``python3 -m
ligduo.offset``. The figures below are from that run on the circuits of this
commit.

1. Result
---------

The 50-seed run gave the following figures.

=====================================  ===========
Figure                                 Value
=====================================  ===========
Seeds                                  50
Mean offset                            0.38 mV
Offset sigma                           4.30 mV
Worst seed                             10.54 mV
Trim range at tt, code +31 and -31     14.5 to 14.9 mV
=====================================  ===========

The sigma is above the 3 mV budget of the offset table. The offset_sigma
goal of signoff/ligduo.toml (a stretch row, 10 samples in CI) therefore
reads as missed, and the budget stands in signoff/pending.

2. Contributors
---------------

Each group below was given its own mismatch with every other device held at
its nominal value (mm_ok = 0), over seeds 21 to 50 of a DC sweep at code 0.
These runs were made outside CI from a scratch copy of the offset testbench.

=========================================  ==========
Devices with mismatch                      Sigma
=========================================  ==========
Followers, eight units a phase             2.69 mV
Lower pair, four units a device            2.20 mV
Quad, four units a device                  1.58 mV
String sinks, sixteen units a phase        1.37 mV
Every resistor                             0.64 mV
Every device                               5.09 mV
=========================================  ==========

An earlier run found the shared emitter resistor of each string sink (12
um2) alone worth 2.3 mV and R2 (33 um2) worth 1.1 mV. Both were enlarged to
206 um2 and 133 um2, which brought every resistor together to 0.64 mV. The
remainder comes from the npn13G2 area draw of the followers, the lower pair,
the quad and the string sinks.

3. Choice of R1 and the unit current
------------------------------------

Sign and five bits are fixed, and the LSB stays at 0.45 mV input-referred,
so a larger sigma is never met with a coarser LSB. R1 stays at 27 ohm and
the DAC unit at 1.2 x IPTAT, which gives 0.47 mV a step and a range of 14.5
mV at tt. That range is 38% above the worst of the 50 seeds, which keeps
the 25% margin that the trim needs. The sigma itself is to be brought to 3
mV with more npn13G2 units in the followers and the lower pair, which is
left to the work on corners and mismatch.
