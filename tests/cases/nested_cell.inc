* ==========================================================================
* nested_cell.inc   sink cell for the nested deck
* ==========================================================================

.subckt sink top vss
xm1     top    bias   vss    vss  sg13_lv_nmos  w=1u l=0.5u
rb      bias   vss    10k
.ends sink
