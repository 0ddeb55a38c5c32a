# VCO phases bunched on band 0 above vctrl 0.6 V

With the floor loads removed and a four-fin cross-coupled pair, a stepped run of band 0 from vctrl 0 to vdd at tt reported a stage-1 lag of 0.115 cycle at 0.60 V, 0.078 at 0.65 V and 0.064 at 0.70 V, and the frequency rose again from 1.96 to 2.05 GHz above 0.6 V. With the tuning devices off, only the fixed base branch opposed the pair, which then pulled the ring into the lopsided pattern seen before on the long-device ring. A three-fin pair keeps 0.125 cycle at every vctrl at tt and ss. At ff band 0 still bunches above 0.6 V (lag 0.065 at 0.60 V, 0.037 at 0.65 V, frequency up from 1.85 to 2.02 GHz). A two-fin pair made ff worse, and a one-fin floor load gated at vss (lvt or sram) cured band 0 at ff but cut the fine range at ss to +-3 to 5% and doubled it at ff, so the pair stays at three fins and the ff case is open.
