# Charge pump: force taps off ratio

The first force ladder was 6k with an 8-fin NMOS foot switched by hold, so that it drew current only while forcing. A 800 ns run at tt with hold and force_mid high left vctrl at 0.386 V, which is 0.55·vdd and not 0.50·vdd, because the foot switch dropped 73 mV at 105 µA. A foot switch small enough in resistance to hold the ratios within 0.5% needs hundreds of fins, so the ladder is now 8k and always on (61 µW at tt). The same run then settles to 0.4996·vdd at tt and 0.4979·vdd at ss, and comes within 3 mV of the target 435 ns after the step at tt and 626 ns at ss, which is mostly the filter's own 6k·16 pF time constant.
