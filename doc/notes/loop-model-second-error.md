# Loop model: hand estimate of the second phase error

A known answer for the step model was first taken from a hand estimate of the second phase error, with C2 removed, no reset pulse and the nominal pump, filter and gain. The estimate was 86.4 ps for a 100 ps step, and `step_response` in `model/step.py` gave 75.1 ps. A trace of the model's events showed the ring 0.346 cycles behind at the second reference edge, which matches the estimate, and then a second UP pulse that starts at that reference edge and kicks the ring through R before the divider edge arrives. The estimate had left out that second kick, so the model was right and the estimate wrong. The tests now take the first error, step/(1 + Kvco·Icp·R/f0), as the proportional path's known answer, and check the whole response of a slow loop against the continuous second-order response, which the model meets within 0.9% of the step.
