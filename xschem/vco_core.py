"""Writes vco_core.sch."""

from pathlib import Path

from sheet import Sheet

N = lambda d, g, s, b="VSS": [d, g, s, b]
P = lambda s, g, d, b="VDD": [s, g, d, b]
T = lambda w, l, ng: f"w={w} l={l} ng={ng}"
ports = [("iopin", "P"), ("iopin", "M"), ("iopin", "TAIL"), ("opin", "VBN"), ("iopin", "IBN"), ("iopin", "VDD"), ("iopin", "VSS")]
dev = [
    ("pmos", "M1", T("75u", "0.13u", 30), P("VDD", "M", "P"), "weak inversion, starts at 0.2 mA"),
    ("pmos", "M2", T("75u", "0.13u", 30), P("VDD", "P", "M"), "weak inversion, starts at 0.2 mA"),
    ("nmos", "M3", T("75u", "0.13u", 30), N("P", "GP", "TAIL"), "weak inversion, most of the fixed mim"),
    ("nmos", "M4", T("75u", "0.13u", 30), N("M", "GM", "TAIL"), "weak inversion, most of the fixed mim"),
    ("cap", "C1", "w=31u l=31u", ["GP", "M"], "1.4 pF, 8x the pair gate"),
    ("cap", "C2", "w=31u l=31u", ["GM", "P"], "1.4 pF, 8x the pair gate"),
    ("res", "R1", "w=0.5u l=40u", ["GP", "VBN"], "21k, loads the tank by 2%"),
    ("res", "R2", "w=0.5u l=40u", ["GM", "VBN"], "21k, loads the tank by 2%"),
    ("pmos", "M5", T("10u", "1u", 2), P("VDD", "IBN", "IBN"), "takes the 20 uA dac unit"),
    ("pmos", "M6", T("40u", "1u", 8), P("VDD", "IBN", "VBN"), "x4 so vbn slews in ns"),
    ("nmos", "M7", T("60u", "0.13u", 24), N("VBN", "VBN", "REP"), "pair density at 80 uA"),
    ("res", "R3", "w=1u l=9.5u", ["REP", "VSS"], "2.4k, tail near 180 mV"),
    ("para", "C3", "C=6f", ["P", "VSS"], "tank wiring"),
    ("para", "C4", "C=6f", ["M", "VSS"], "tank wiring"),
    ("para", "C5", "C=4f", ["TAIL", "VSS"], "tail strap"),
    ("para", "C6", "C=2f", ["GP", "VSS"], "gate wiring"),
    ("para", "C7", "C=2f", ["GM", "VSS"], "gate wiring"),
    ("para", "C8", "C=3f", ["VBN", "VSS"], "bias line"),
]
sheet = Sheet()
sheet.pins(ports)
for kind, name, size, nets, reason in dev:
    sheet.device(kind, name, nets, size, reason)
sheet.write(Path(__file__).with_name("vco_core.sch"))
