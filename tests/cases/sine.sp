sine.sp   generates sine.raw, RC filter on a 1 MHz sine for the raw reader tests
* ==========================================================================
* sine.sp   RC filter on a sine, raw file for the reader tests
* ==========================================================================

* source and filter
vsrc a 0 dc 0 sin(0 0.5 1meg)
r1   a b 1k
c1   b 0 100p

.control
tran 10n 5u
write sine.raw v(a) v(b)
.endc
.end
