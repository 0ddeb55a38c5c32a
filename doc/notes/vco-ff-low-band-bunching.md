# Band table failed at ff on band 1 at 0.55 V

The first full stepped band table at ff stopped with "band 1 at 0.550 V: stage-1 lag 0.074 cycle", after the rail sweep had shown band 0 at ff bunching above 0.55 V. At 0.735 V and -40 C the slvt tuning devices are nearly off at vctrl 0.55 V, the fixed loads carry only their copy of the bias current, and the lvt cross-coupled pair, at full gate drive and its fastest corner, pulls the low bands into the lopsided pattern. A five-fin rvt pair made it worse (lag 0.03 on bands 0 and 1, 0.20 on band 4). A one-fin sram floor load on each output, gated at vss so that it follows the pair over the corners, with the base's fixed devices cut from 12 to 8 fins to keep the fine range at tt and ss, held bands 0, 1 and 4 at ff at 0.125 cycle from 0.45 V to vdd.
