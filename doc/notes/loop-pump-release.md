# Phase error grew after the release

With the PFD released 11 ns into the loop run, the phase error at tt rose from the 100 ps step to 177 ps before the loop pulled it in, and it settled only after 150 ns. The behavioural loop of the bring-up, with a behavioural pump, showed no such rise, and the rise came with the transistor pump in every later step. With the PFD held, vctrl settled flat within 25 ns of the start, so the pump's bias and the charge that the ring's start couples into the filter were still moving when the PFD was released 11 ns in, and the first pulses pulled the ring away from the preset frequency. The loop bench now holds the PFD for 54 ns, and the run at tt gives a clean step of 100.3 ps that settles within 20 ps in 47 ns.
