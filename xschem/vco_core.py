"""Writes vco_core.sch."""

from pathlib import Path

from schematic import write
N = lambda d, g, s, b="VSS": {"D": d, "G": g, "S": s, "B": b}
P = lambda s, g, d, b="VDD": {"S": s, "G": g, "D": d, "B": b}
T = lambda w, l, ng: {"w": w, "l": l, "ng": ng}
ports = [("io", "P"), ("io", "M"), ("io", "TAIL"), ("out", "VBN"), ("io", "IBN"), ("io", "VDD"), ("io", "VSS")]
dev = [
    ("pmos", "M1", T("75u", "0.13u", 30), P("VDD", "M", "P"), "weak inversion, starts at 0.2 mA"),
    ("pmos", "M2", T("75u", "0.13u", 30), P("VDD", "P", "M"), "weak inversion, starts at 0.2 mA"),
    ("nmos", "M3", T("75u", "0.13u", 30), N("P", "GP", "TAIL"), "weak inversion, most of the fixed mim"),
    ("nmos", "M4", T("75u", "0.13u", 30), N("M", "GM", "TAIL"), "weak inversion, most of the fixed mim"),
    ("cmim", "C1", {"w": "31u", "l": "31u"}, {"c0": "GP", "c1": "M"}, "1.4 pF, 8x the pair gate"),
    ("cmim", "C2", {"w": "31u", "l": "31u"}, {"c0": "GM", "c1": "P"}, "1.4 pF, 8x the pair gate"),
    ("rppd", "R1", {"w": "0.5u", "l": "40u"}, {"P": "GP", "M": "VBN"}, "21k, loads the tank by 2%"),
    ("rppd", "R2", {"w": "0.5u", "l": "40u"}, {"P": "GM", "M": "VBN"}, "21k, loads the tank by 2%"),
    ("pmos", "M5", T("10u", "1u", 2), P("VDD", "IBN", "IBN"), "takes the 20 uA dac unit"),
    ("pmos", "M6", T("40u", "1u", 8), P("VDD", "IBN", "VBN"), "x4 so vbn slews in ns"),
    ("nmos", "M7", T("60u", "0.13u", 24), N("VBN", "VBN", "REP"), "pair density at 80 uA"),
    ("rppd", "R3", {"w": "1u", "l": "9.5u"}, {"P": "REP", "M": "VSS"}, "2.4k, tail near 180 mV"),
    ("cpara", "C3", {"c": "6f"}, {"c0": "P", "c1": "VSS"}, "tank wiring"),
    ("cpara", "C4", {"c": "6f"}, {"c0": "M", "c1": "VSS"}, "tank wiring"),
    ("cpara", "C5", {"c": "4f"}, {"c0": "TAIL", "c1": "VSS"}, "tail strap"),
    ("cpara", "C6", {"c": "2f"}, {"c0": "GP", "c1": "VSS"}, "gate wiring"),
    ("cpara", "C7", {"c": "2f"}, {"c0": "GM", "c1": "VSS"}, "gate wiring"),
    ("cpara", "C8", {"c": "3f"}, {"c0": "VBN", "c1": "VSS"}, "bias line"),
]
write(Path(__file__).with_name("vco_core.sch"), ports, dev)
