* ============================================================================
* vco_stage.sp  Saturated multiple-pass ring stage with banked tail
* ============================================================================
.subckt vco_stage vdd vss inp inn auxp auxn outp outn vctrl l4 l3 l2 l1 l0
+ gbase g4 g3 g2 g1 g0

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
Nmainp  outn   inp    tail   vss    nmos_slvt l=20n nfin=96   $ main pair, low vt for headroom at ss
Nmainn  outp   inn    tail   vss    nmos_slvt l=20n nfin=96   $ main pair
Nauxp   outn   auxp   tail   vss    nmos_slvt l=20n nfin=32   $ feed-forward pair at a third of the main pair
Nauxn   outp   auxn   tail   vss    nmos_slvt l=20n nfin=32   $ feed-forward pair

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Nlatp   outp   outn   vdd    vdd    pmos_lvt  l=20n nfin=4    $ regeneration, weak enough to flip at band 0
Nlatn   outn   outp   vdd    vdd    pmos_lvt  l=20n nfin=4    $ cross-coupled pair
* Each band bit adds tuning load in step with its tail current, so the ratio
* of load to tail, and with it the stage's mode and Kvco, stays the same over
* the bands. An unused bit's load gate sits at vdd. The loads are long slvt
* devices, which keeps them conducting at the top of the vctrl window and
* holds Kvco near -3.4 GHz/V at band 16.
Nlbp    outp   vctrl  vdd    vdd    pmos_slvt l=320n nfin=14   $ base tuning load, half the base tail fins
Nlbn    outn   vctrl  vdd    vdd    pmos_slvt l=320n nfin=14   $ base tuning load, half the base tail fins
Nl4p    outp   l4     vdd    vdd    pmos_slvt l=320n nfin=16   $ band bit 4 tuning load
Nl4n    outn   l4     vdd    vdd    pmos_slvt l=320n nfin=16   $ band bit 4 tuning load
Nl3p    outp   l3     vdd    vdd    pmos_slvt l=320n nfin=8    $ band bit 3 tuning load
Nl3n    outn   l3     vdd    vdd    pmos_slvt l=320n nfin=8    $ band bit 3 tuning load
Nl2p    outp   l2     vdd    vdd    pmos_slvt l=320n nfin=4    $ band bit 2 tuning load
Nl2n    outn   l2     vdd    vdd    pmos_slvt l=320n nfin=4    $ band bit 2 tuning load
Nl1p    outp   l1     vdd    vdd    pmos_slvt l=320n nfin=2    $ band bit 1 tuning load
Nl1n    outn   l1     vdd    vdd    pmos_slvt l=320n nfin=2    $ band bit 1 tuning load
Nl0p    outp   l0     vdd    vdd    pmos_slvt l=320n nfin=1    $ band bit 0 tuning load
Nl0n    outn   l0     vdd    vdd    pmos_slvt l=320n nfin=1    $ band bit 0 tuning load

* Always-on loads keep the stage out of a stuck balanced state when vctrl is
* near vdd and the tuning loads are off.
Nfixp   outp   vss    vdd    vdd    pmos_lvt  l=40n nfin=2    $ floor load for vctrl near vdd
Nfixn   outn   vss    vdd    vdd    pmos_lvt  l=40n nfin=2    $ floor load for vctrl near vdd

* ----------------------------------------------------------------------------
* Node capacitance
* ----------------------------------------------------------------------------
* Without added capacitance the stage runs near 20 GHz and ignores its tail.
* These gate capacitors slow each output until the tail current sets the
* slew, so the band code moves the frequency.
Ncapp   vss    outp   vss    vss    nmos_lvt  l=20n nfin=450  $ node capacitance, 4 GHz near band 16
Ncapn   vss    outn   vss    vss    nmos_lvt  l=20n nfin=450  $ node capacitance, 4 GHz near band 16

* ----------------------------------------------------------------------------
* Banked tail
* ----------------------------------------------------------------------------
Ntbase  tail   gbase  vss    vss    nmos_lvt  l=40n nfin=28   $ base current
Ntb4    tail   g4     vss    vss    nmos_lvt  l=40n nfin=32   $ band bit 4
Ntb3    tail   g3     vss    vss    nmos_lvt  l=40n nfin=16   $ band bit 3
Ntb2    tail   g2     vss    vss    nmos_lvt  l=40n nfin=8    $ band bit 2
Ntb1    tail   g1     vss    vss    nmos_lvt  l=40n nfin=4    $ band bit 1
Ntb0    tail   g0     vss    vss    nmos_lvt  l=40n nfin=2    $ band bit 0

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Ctail   tail   vss    {cwire}
.ends vco_stage
