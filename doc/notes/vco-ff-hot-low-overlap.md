# Bands 0 and 1 overlapped 28% at ff, 0.665 V and 125 C

The ring with 16 fixed fins in each base branch was run with the temperature-compensated bias of commit 4cad6f3, whose filter was shorted in the run's netlist because the ring decks start from zero. Stepped runs through `ring.band_curves` at ff, 0.665 V and 125 C gave band 0 from 2.874 to 3.062 GHz (+-3.2%) and band 1 from 3.011 to 3.225 GHz, an overlap of 27.6%. There the tuning devices, driven by vdd - vctrl, carry their smallest share of the load, so the lowest bands tune the least, while bit 0 adds 4 tail fins to 56 and makes the largest relative step of the code.

The base branch's fixed devices now have 12 fins. The same run gave band 0 from 2.847 to 3.050 GHz (+-3.4%) and an overlap of 37.7% between bands 0 and 1. In runs of bands 0 to 4, 7, 8, 11, 12, 15, 16, 19, 20, 24, 28 and 31 at tt, ss and ff, the least overlap of the adjacent pairs moved from 52.9, 49.5 and 42.1% to 58.3, 53.6 and 43.3%, and band 16 tuned over +-9.9% at tt against +-9.2% before.

With the compensated bias of bias.sp as merged, whose multiplier runs at 6.5 kohm, the ring table at ff, 0.665 V and 125 C (stepped runs of `ring.ring_table`, 32 bands at five control voltages) gave a lowest frequency of 2.837 GHz, a highest of 7.093 GHz and a least overlap of 33.9%, between bands 0 (2.837 to 3.028 GHz) and 1 (2.963 to 3.185 GHz). At the middle force level the search takes band 7 there.
