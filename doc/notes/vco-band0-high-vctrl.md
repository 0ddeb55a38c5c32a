# VCO phases bunched on band 0 at high vctrl

With the floor loads removed and a four-fin cross-coupled pair, a stepped run of band 0 from vctrl 0 to vdd at tt reported a stage-1 lag of 0.115 cycle at 0.60 V, 0.078 at 0.65 V and 0.064 at 0.70 V, and the frequency rose again from 1.96 to 2.05 GHz above 0.6 V. With the tuning devices off, only the fixed base branch opposed the pair, which then pulled the ring into the lopsided pattern seen before on the long-device ring. A three-fin pair keeps 0.125 cycle at every vctrl at tt and ss. At ff band 0 still bunched above 0.55 V, see vco-ff-low-band-bunching.md. A two-fin pair with more fixed load eased band 0 at ff (lag 0.11 at vdd) but left bands 8 and 16 at ff with only +-3.4 and +-3.8% of fine range, and a one-fin floor load gated at vss (lvt or sram), with the fixed loads unchanged, cured band 0 at ff but cut the fine range at ss to +-3 to 5% and doubled it at ff. The pair stays at three fins, and the sram floor came back later with less fixed load beside it.
