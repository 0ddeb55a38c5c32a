# ============================================================================
# divider_ngspice.py  Stand-in for ngspice running divider.sp
# ============================================================================
# Writes a log and div.dat for the rendered deck. The chain divides by 18 up
# to 10 GHz and gives four edges 22 cycles apart above. FAKE_NGSPICE_LINE
# adds a line to the log.

import os
import re
import sys

deck = open(sys.argv[-1]).read()
fin = float(re.search(r"^\.param fin_ghz=(\S+)", deck, re.M).group(1)) * 1e9
period, reset, level = 1 / fin, 3e-9, 0.3325
stop = reset + 4.5 * 18 * period
cycles = 18 if fin <= 10e9 else 22
rises = [reset + (1.2 + cycles * k) * period for k in range(5 if cycles == 18 else 4)]

points = 4000
with open("div.dat", "w") as out:
    out.write("time v(div)\n")
    for index in range(points + 1):
        time = stop * index / points
        high = any(rise <= time < rise + 8 * period for rise in rises)
        out.write(f"{time:.9e} {0.665 if high else 0.0}\n")

print("Circuit: divider chain bench")
print(os.environ.get("FAKE_NGSPICE_LINE", ""))
print(f"sim_end_s = {stop:.6e}")
print(f"sim_stop_s = {stop:.6e}")
print("div_expected = 18")
print(f"div_period_s = {period:.9e}")
print(f"div_reset_s = {reset:g}")
print(f"div_level_v = {level}")
