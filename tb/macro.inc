* ==========================================================================
* macro.inc   Ligduo with bench bias, trim pins and load
* ==========================================================================

.include bench.inc

* 100 ohm differential load; make load-line moves it with --at
.param rdiff = 100
rload   outp   outn   {rdiff}
