Kit resistors of three kinds for the current-density figure
* ==========================================================================
* resistors.sp   kit resistors at two levels, with m and b
* ==========================================================================

.subckt sinks top vss
xrwide  top    mid    vss    rppd          w=2u    l=4.55u   m=2
xrlong  mid    vss    vss    rhigh         w = 0.5u l=10u
+ b=3
.ends sinks

xfeet   a      0      sinks
xrfoot  a      b      0      rsil          w=6u    l=1.7u
rload   b      0      1k
.end
