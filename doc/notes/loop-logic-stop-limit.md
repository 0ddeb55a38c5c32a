# Loop run at ff ended before its lock window

The ff run at a 3 ps step (band 15, trim code 19, seed 9) was refused with "run stopped at 5e-07 s before its end at 5.41063e-07 s". The logic declared lock at 449.1 ns, so the deck's second stop, one lock window later, fell past the transient's end of 500 ns. At ff the ring starts from the force level 63 MHz fast of its target (vctrl 0.3675 V against 0.3977 V at lock), and the phase error undershot to -423 ps and stayed past the lock detector's 200 ps for 30 reference cycles before its 64 clean cycles could begin. The transient now ends at 600 ns. The run stops on lock long before that at every corner, so the longer limit costs nothing unless lock never comes.
