"""Writes strongarm.sch."""

from pathlib import Path

from sheet import Sheet

TAIL = "w=1u l=1u ng=1"
LP = "w=2u l=0.5u ng=1"
LN = "w=1u l=0.5u ng=1"
RST = "w=0.5u l=0.13u ng=1"
s = Sheet()
s.pins([("ipin", "INP"), ("ipin", "INM"), ("ipin", "CLK"), ("opin", "OUT"), ("iopin", "VDD"), ("iopin", "VSS")])
PRE = "w=96u l=1u ng=8"
SAIN = "w=4u l=1u ng=1"
s.device("rhigh", "R1", ["VDD", "PRETAIL"], "w=1e-6 l=29.5e-6", "about 10 uA, tracks vdd")
s.device("pmos", "M24", ["PRETAIL", "INP", "AM", "VDD"], PRE, "area for offset, static gate")
s.device("pmos", "M25", ["PRETAIL", "INM", "AP", "VDD"], PRE, "area for offset, static gate")
s.device("res", "R2", ["AM", "VSS"], "w=1e-6 l=155e-6", "40k load, recovers in a few ns")
s.device("res", "R3", ["AP", "VSS"], "w=1e-6 l=155e-6", "40k load, recovers in a few ns")
s.device("pmos", "M1", ["VDD", "CLK", "TAIL", "VDD"], TAIL, "limits peak current")
s.device("pmos", "M2", ["TAIL", "AP", "XP", "VDD"], SAIN, "small, low kickback")
s.device("pmos", "M3", ["TAIL", "AM", "XM", "VDD"], SAIN, "small, low kickback")
s.device("pmos", "M4", ["XP", "OB", "OA", "VDD"], LP, "latch, long for match")
s.device("pmos", "M5", ["XM", "OA", "OB", "VDD"], LP, "latch, long for match")
s.device("nmos", "M6", ["OA", "OB", "VSS", "VSS"], LN, "latch, long for match")
s.device("nmos", "M7", ["OB", "OA", "VSS", "VSS"], LN, "latch, long for match")
for i, net in enumerate(["OA", "OB", "XP", "XM"]):
    s.device("nmos", f"M{8 + i}", [net, "CLK", "VSS", "VSS"], RST, "reset, small load")
s.device("pmos", "M12", ["VDD", "OA", "OAN", "VDD"], "w=1u l=0.13u ng=1", "equal load on both sides")
s.device("nmos", "M13", ["OAN", "OA", "VSS", "VSS"], "w=0.5u l=0.13u ng=1", "minimum, light load")
s.device("pmos", "M14", ["VDD", "OB", "OBN", "VDD"], "w=1u l=0.13u ng=1", "minimum latch device")
s.device("nmos", "M15", ["OBN", "OB", "VSS", "VSS"], "w=0.5u l=0.13u ng=1", "minimum, light load")
s.device("pmos", "M16", ["VDD", "OBN", "OUT", "VDD"], "w=1u l=0.13u ng=1", "nand latch")
s.device("pmos", "M17", ["VDD", "OUTB", "OUT", "VDD"], "w=1u l=0.13u ng=1", "minimum latch device")
s.device("nmos", "M18", ["OUT", "OBN", "SR1", "VSS"], "w=1u l=0.13u ng=1", "minimum latch device")
s.device("nmos", "M19", ["SR1", "OUTB", "VSS", "VSS"], "w=1u l=0.13u ng=1", "minimum latch device")
s.device("pmos", "M20", ["VDD", "OAN", "OUTB", "VDD"], "w=1u l=0.13u ng=1", "nand latch")
s.device("pmos", "M21", ["VDD", "OUT", "OUTB", "VDD"], "w=1u l=0.13u ng=1", "minimum latch device")
s.device("nmos", "M22", ["OUTB", "OAN", "SR2", "VSS"], "w=1u l=0.13u ng=1", "minimum latch device")
s.device("nmos", "M23", ["SR2", "OUT", "VSS", "VSS"], "w=1u l=0.13u ng=1", "minimum latch device")
for i, (net, c) in enumerate([("TAIL", "3f"), ("AP", "2f"), ("AM", "2f"), ("PRETAIL", "2f"), ("XP", "2f"), ("XM", "2f"), ("OA", "1f"), ("OB", "1f"), ("OUT", "2f")]):
    s.device("para", f"C{i + 1}", [net, "VSS"], f"C={c}", "wire estimate")
s.write(Path(__file__).with_name("strongarm.sch"))
