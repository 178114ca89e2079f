Passive four-pin network with an optional negative conductance across its output
* ==========================================================================
* two_port.sp   pin impedances of a known network, 1 to 300 GHz
* ==========================================================================

.param gout = 0

* input: 50 ohm a pin to ground, 200 ohm across
rinp    inp    0      50
rinn    inn    0      50
rin     inp    inn    200

* through path
rthp    inp    outp   1k
rthn    inn    outn   1k
cthp    inp    outp   5f
cthn    inn    outn   5f

* output: 400 ohm a pin to ground, a tank across
routp   outp   0      400
routn   outn   0      400
lout    outp   outn   200p
cout    outp   outn   20f
gout    outp   outn   outp outn {gout}

iinp    0      inp    dc 0 ac 1
iinn    0      inn    dc 0 ac 0
ioutp   0      outp   dc 0 ac 0
ioutn   0      outn   dc 0 ac 0

.control
set filetype = binary
ac lin 300 1g 300g
write stability_inp.raw v(inp) v(inn) v(outp) v(outn)
alter @iinp[acmag] = 0
alter @iinn[acmag] = 1
ac lin 300 1g 300g
write stability_inn.raw v(inp) v(inn) v(outp) v(outn)
alter @iinn[acmag] = 0
alter @ioutp[acmag] = 1
ac lin 300 1g 300g
write stability_outp.raw v(inp) v(inn) v(outp) v(outn)
alter @ioutp[acmag] = 0
alter @ioutn[acmag] = 1
ac lin 300 1g 300g
write stability_outn.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
