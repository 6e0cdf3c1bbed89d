"""Trial: fresh against aged delay of a21oi_1 A1 to Y at tt, with 25 mV on each PMOS gate.

Run from the repository root after `make libs`:
    .venv/bin/python doc/trials/derate_a21oi.py
"""
from pathlib import Path

import numpy as np

from egad.kit.library import read_kit
from egad.spice.characterise import TableJob, run_table

CELL = "sky130_fd_sc_hd__a21oi_1"
FRESH = Path("build/netlists/fresh/tt_025C_1v80") / f"{CELL}.sp"
AGED = Path("build/trials/aged") / f"{CELL}.sp"
OFFSET = 0.025
SLEWS = [0.01, 0.0230506]
LOADS = [0.032236, 0.0741677]


def aged_netlist():
    lines = []
    for line in FRESH.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("X1", "X2", "X4"):
            gate = words[2]
            words[2] = f"{gate}_nbti_{words[0]}"
            lines += [" ".join(words), f"V{words[0]}_nbti {words[2]} {gate} DC {OFFSET}"]
        else:
            lines.append(line)
    AGED.parent.mkdir(parents=True, exist_ok=True)
    AGED.write_text("\n".join(lines) + "\n")


def main():
    aged_netlist()
    thresholds = read_kit("tt_025C_1v80", [CELL])["thresholds"]
    delays = {}
    for variant, netlist in (("fresh", FRESH), ("aged", AGED)):
        for in_edge, out_edge in (("fall", "rise"), ("rise", "fall")):
            job = TableJob(CELL, "tt_025C_1v80", "tt", 1.8, 25.0, variant, str(netlist.resolve()),
                           ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"], "A1", "Y",
                           {"A2": 1, "B1": 0}, in_edge, out_edge, SLEWS, LOADS, thresholds)
            delays[variant, out_edge] = np.array(run_table(job, Path("build/runs/trial")).delay) * 1e3
    for edge in ("rise", "fall"):
        fresh, aged = delays["fresh", edge], delays["aged", edge]
        print(f"{edge}: fresh {fresh.round(2).tolist()} ps, aged {aged.round(2).tolist()} ps, "
              f"ratio {(aged / fresh).round(4).tolist()}")


if __name__ == "__main__":
    main()
