# ============================================================================
# cp_ngspice.py  Stand-in for ngspice running cp.sp
# ============================================================================
# Prints a pump log for the rendered deck. Code c gives UP (c + 1) uA and DN
# (c + 1)(1 + c/1000) uA at every point. FAKE_CP_KLU_UNSOLVED and
# FAKE_CP_SPARSE_UNSOLVED list the first codes of pairs that find no
# solution under each solver. FAKE_CP_STAY_KLU prints KLU as the solver of
# a Sparse run.

import os
import re
import sys

deck = open(sys.argv[-1]).read()


def param(name):
    return int(re.search(rf"^\.param {name}=(\S+)", deck, re.M).group(1))


def listed(name):
    return {int(word) for word in os.environ.get(name, "").split(",") if word}


sparse = param("sparse")
unsolved = listed("FAKE_CP_SPARSE_UNSOLVED" if sparse else "FAKE_CP_KLU_UNSOLVED")

print("Circuit: charge pump up and dn currents over trim codes and vctrl")
if sparse and not os.environ.get("FAKE_CP_STAY_KLU"):
    print("Using SPARSE 1.3 as Direct Linear Solver")
else:
    print("Using KLU as Direct Linear Solver")
done = 0
for base in range(param("code_first") - param("code_first") % 2, param("code_last") + 1, 2):
    if base in unsolved:
        print("Warning: singular matrix:  check node n.xrest.nsd4a#t")
        print("Error: Transient op failed, timestep too small")
        print("dc simulation(s) aborted")
        print('Error: RHS "length(v(tune))" invalid')
        print(f"cp: codes {base} and up solved at fewer than six points")
        sys.exit(1)
    print("No. of Data Rows : 6")
    for code in (base + 1, base):
        up = (code + 1) * 1e-6
        for point in ("lo", "mid", "hi"):
            print(f"iup_{point}_c{code} = {up:.6e}")
            print(f"idn_{point}_c{code} = {up * (1 + code / 1000):.6e}")
            print(f"irest_{point}_c{code} = 1E-10")
        done += 1

if param("compliance"):
    for index, volt in enumerate((0.1, 0.2, 0.3, 0.4, 0.5)):
        print(f"sweep_v_{index} = {volt}")
        print(f"sweep_up_{index} = 17E-06")
        print(f"sweep_dn_{index} = 17E-06")
    print("sweep_points = 5")
print(f"codes_done = {done}")
