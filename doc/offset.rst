.. ==========================================================================
.. offset.rst   offset before trim and the choice of the trim LSB
.. ==========================================================================

Offset before trim
==================

The offset of Ligduo is the input-referred shift of the vertex of its DC
transfer parabola at trim code 0. ``make offset-mc`` runs the trim_range
bench over 50 mismatch seeds with the process of CORNER (tt unless given),
moved to 27 C and 3.3 V where the production trim runs, and summarises the
vertices with ``python3 -m ligduo.offset``. The figures below come from
``make offset-mc CORNER=tt``, ``CORNER=slow_cold`` and ``CORNER=fast_hot``
on the circuits of this commit (the neutralised output buffer), with all
four drawn blocks (core, output buffer, bias line and trim DAC) extracted
from their layouts. No simulation option adds conductance: the rshunt and
gmin options of the earlier runs are gone. They were run as ``signoff sim
-j 7`` with the target's other arguments, seven workers in place of two.

1. Result
---------

A seed counts as covered when its trim range, measured from its own
untrimmed vertex and taken on the smaller sign, is at least the size of its
offset. The three processes gave the following figures.

=====================================  ===============  ===============  ===============
Figure                                 tt               slow_cold        fast_hot
=====================================  ===============  ===============  ===============
MOS, HBT, resistors and capacitors     tt               ss, wcs          ff, bcs
Seeds that converged                   50 of 50         50 of 50         50 of 50
Mean offset                            0.60 mV          0.69 mV          0.52 mV
Offset sigma                           3.70 mV          4.11 mV          3.34 mV
Worst seed (seed 9)                    8.03 mV          8.69 mV          7.39 mV
Worst seed's own range                 14.52 mV         15.66 mV         13.33 mV
Trim range, smaller sign               14.5 to 15.0 mV  15.7 to 16.2 mV  13.3 to 13.8 mV
Seeds covered                          50 of 50         50 of 50         50 of 50
=====================================  ===============  ===============  ===============

Every seed converges and is covered at all three processes. The worst
seed's own range is 80% above its offset at each of them. The sigma is
above the 3 mV budget of the offset table at every process, so the
offset_sigma goal of signoff/ligduo.toml (a stretch row, 10 samples in CI)
reads as missed, and the budget stands in signoff/pending.

The sigma at tt is 3.70 mV where the earlier runs gave 4.16 mV. The matched
groups are unchanged, but the diode dummies and the drawn blocks add devices
that draw their own mismatch, so each seed now draws other values. The
difference lies within the spread of a 50-seed sigma, whose standard error
is about 10%.

The two fast-process seeds that failed before (27 and 47) failed at the
extracted core's dummy units, whose four terminals all sat on vss. Each
dummy is now a diode fed at about 1 uA (Design failures, section 20), and
every seed of every process converges.

2. Contributors
---------------

Each group below was given its own mismatch with every other device held at
its nominal value (mm_ok = 0), over seeds 21 to 50 of a DC sweep at code 0.
These runs were made outside CI from a scratch copy of the offset testbench,
before the follower, quad and lower-pair currents were raised, and were not
repeated on the present circuit.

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
mV at tt. The worst seed's range is 80% above its offset at every process,
which keeps the 25% margin that the trim needs.
The sigma itself needs more npn13G2 units in the followers and the lower
pair to reach 3 mV, which would add capacitance to the RF nodes that the
gain rows depend on with the core extracted. It stays in signoff/pending as
offset_budget.
