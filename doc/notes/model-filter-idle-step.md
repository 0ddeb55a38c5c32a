# Model: long loss of reference ran at half a microsecond a second

The long-loss case (20 us without reference, 100 nA of leakage, `force_mid` closed) took 90 s of CPU where a cold start took 0.1 s. Two causes added up. The filter stepped every 250 ps while `vctrl` differed from the force level by more than 10 uV, and with the leakage it settles 0.26 mV away from it, so it never came to rest. Each step also waited on a fork of a delay and an event list, ended by `disable fork`, and Verilator kept the event branch of every ended fork until one of its signals changed. With the reference stopped and the pump held none did, so the pile grew with every step and each step took longer. A 40 000-step test of that pattern took 12.5 s against 0.8 s for 10 000 steps. The filter now rests once both capacitor voltages are within 10 uV of the level they settle to, and every model block sets its timers as forked pure delays that count only when no later timer replaced them. The same case then took 0.3 s. A first replacement with delayed assignments (`fired <= #(delay) ...`) ran fast but broke the loop, because Verilator dropped some pending timers and kept others, and the ring's edges then waited for the next filter step.
