Nested deck for the flat device list
* ==========================================================================
* nested.sp   two levels of subcircuits, one included
* ==========================================================================

.include nested_cell.inc

.subckt pair vcc vss inp inn outp outn
xqa     outp   inp    tail   vss  npn13G2  Nx=1
xqb     outn   inn    tail
+ vss  npn13G2  Nx=1
xsink   tail   vss    sink
.ends pair

vsup    vcc    0      3.3
xtop    vcc 0 a b c d  pair
.end
