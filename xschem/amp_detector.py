"""Writes amp_detector.sch."""

from pathlib import Path

from sheet import Sheet

NDET = 3      # instances per detector follower
NREP = 12     # replica instances
KSTACK = 6  # detector sink stack
NREPSINK = 1
R1 = 0.0001538
R2 = 0.0001235
R3 = 0.0003378
FOL = "w=20u l=0.2u ng=4"
s = Sheet()
s.pins([("ipin", "P"), ("ipin", "M"), ("ipin", "VREF"), ("ipin", "IREF"), ("opin", "DET"), ("opin", "REP"), ("iopin", "VDD"), ("iopin", "VSS")])
s.device("cap", "C1", ["P", "GP"], "w=18e-6 l=18e-6", "coupling, 10x follower gate")
s.device("cap", "C2", ["M", "GM"], "w=18e-6 l=18e-6", "coupling, 10x follower gate")
s.device("res", "R1", ["GP", "TAPD"], "w=0.5e-6 l=58e-6", "30k, settles gate in 20 ns")
s.device("res", "R2", ["GM", "TAPD"], "w=0.5e-6 l=58e-6", "30k, settles gate in 20 ns")
n = 0
for gate in ("GP", "GM"):
    for i in range(NDET):
        n += 1
        s.device("nmos", f"M{n}", ["VDD", gate, "DET", "VSS"], FOL, "short for 2.6 GHz, wide for match" if i == 0 else "same unit, averages dl")
for i in range(NREP):
    n += 1
    s.device("nmos", f"M{n}", ["VDD", "GREP", "REP", "VSS"], FOL, "replica, same unit")
s.device("cap", "C3", ["GREP", "VSS"], "w=18e-6 l=18e-6", "replica coupling, matches C1")
s.device("cap", "C4", ["GREP", "VSS"], "w=18e-6 l=18e-6", "replica coupling, matches C2")
s.device("res", "R3", ["GREP", "TAPR"], "w=0.5e-6 l=58e-6", "matches R1")
s.device("cap", "C5", ["DET", "VSS"], "w=26e-6 l=26e-6", "hold, 1 pF")
s.device("cap", "C6", ["REP", "VSS"], "w=26e-6 l=26e-6", "hold, equal to C5")
UNIT = "w=20u l=2u ng=4"
nodes = ["DET"] + [f"SINK{i}" for i in range(1, KSTACK)] + ["VSS"]
for i in range(KSTACK):
    n += 1
    s.device("nmos", f"M{n}", [nodes[i], "IREF", nodes[i + 1], "VSS"], UNIT, f"unit stack of {KSTACK}, 20u/{KSTACK} A" if i == 0 else "stack unit, matches iref diode")
for i in range(NREPSINK):
    n += 1
    s.device("nmos", f"M{n}", ["REP", "IREF", "VSS", "VSS"], UNIT, "one unit, 20 uA" if i == 0 else "extra unit")
s.device("res", "R4", ["VREF", "TAPR"], f"w=2e-6 l={R1 * 1e6:.1f}e-6", "tap divider top")
s.device("res", "R5", ["TAPR", "TAPD"], f"w=2e-6 l={R2 * 1e6:.1f}e-6", "sets threshold")
s.device("res", "R6", ["TAPD", "VSS"], f"w=2e-6 l={R3 * 1e6:.1f}e-6", "tap divider bottom")
s.device("para", "C7", ["DET", "VSS"], "C=5f", "hold wire")
s.device("para", "C8", ["REP", "VSS"], "C=5f", "hold wire")
s.device("para", "C9", ["GP", "VSS"], "C=2f", "gate wire")
s.device("para", "C10", ["GM", "VSS"], "C=2f", "gate wire")
s.device("para", "C11", ["TAPD", "VSS"], "C=3f", "tap wire")
s.device("para", "C12", ["TAPR", "VSS"], "C=3f", "tap wire")
s.write(Path(__file__).with_name("amp_detector.sch"))
