Deck with an undefined model for the session error tests
* ==========================================================================
* unknown_model.sp   a diode whose model is missing
* ==========================================================================

vsup    top    0      1
ddiode  top    0      nomodel
.end
