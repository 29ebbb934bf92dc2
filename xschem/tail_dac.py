"""Writes tail_dac.sch."""

from pathlib import Path

from sheet import Sheet

N = lambda d, g, s, b="VSS": [d, g, s, b]
P = lambda s, g, d, b="VDD": [s, g, d, b]
T = lambda w, l, ng: f"w={w} l={l} ng={ng}"
UNIT = T("20u", "2u", 4)
ports = [("iopin", "TAIL"), ("iopin", "IBN"), ("iopin", "IREF"), ("ipin", "VBN"), ("ipin", "EN"),
         ("ipin", "B0"), ("ipin", "B1"), ("ipin", "B2"), ("ipin", "B3"), ("ipin", "B4"), ("iopin", "VDD"), ("iopin", "VSS")]
dev = []
# control inverters
for name, a, y, index in [("EN", "EN", "ENB", 0)] + [(f"B{i}", f"B{i}", f"B{i}B", i + 1) for i in range(5)]:
    dev.append(("pmos", f"MI{2 * index + 1}", T("1u", "0.13u", 1), P("VDD", a, y), "inverter"))
    dev.append(("nmos", f"MI{2 * index + 2}", T("0.5u", "0.13u", 1), N(y, a, "VSS"), "inverter"))
# reference, cascode bias
dev += [
    ("nmos", "M1", UNIT, N("IREF", "IREF", "VSS"), "reference unit, plain diode"),
    ("nmos", "M2", UNIT, N("VBP", "IREF", "VSS"), "feeds the pmos cascode bias"),
    ("pmos", "M3", T("4u", "2u", 1), P("VDD", "VBP", "VBP"), "cascode bias, 150 mV extra vsg"),
    ("pmos", "M4", T("20u", "2u", 4), P("VDD", "N1", "XS"), "copy of the mirror"),
    ("pmos", "M5", T("20u", "0.5u", 4), P("XS", "VBP", "NC"), "mirror cascode"),
    ("pmos", "M6", T("0.5u", "8u", 1), P("VDD", "VBP", "NC"), "start-up leak, under 1 uA"),
    ("nmos", "M7", T("40u", "4u", 8), N("NC", "NC", "R2"), "sets the copy drain to iref"),
    ("nmos", "M8", UNIT, N("R2", "R2", "VSS"), "replica of the reference diode"),
    ("nmos", "M9", UNIT, N("D1", "IREF", "VSS"), "copy of the reference"),
    ("nmos", "M10", T("40u", "4u", 8), N("N1", "NC", "D1"), "holds d1 at iref, long for dibl"),
    ("pmos", "M11", T("20u", "2u", 4), P("VDD", "N1", "X1"), "mirror input"),
    ("pmos", "M12", T("20u", "0.5u", 4), P("X1", "VBP", "N1"), "mirror cascode"),
    ("pmos", "M13", T("20u", "2u", 4), P("VDD", "N1", "X2"), "mirror output"),
    ("pmos", "M14", T("20u", "0.5u", 4), P("X2", "VBP", "DB"), "mirror cascode"),
    ("nmos", "M15", UNIT, N("DB", "BUS", "VSS"), "bus reference unit"),
]
# error amplifier: db against the filtered tail
dev += [
    ("rhigh", "R1", "w=0.5u l=36u", ["TAIL", "TAILF"], "100k, with C1 60 ns"),
    ("cap", "C1", "w=20u l=20u", ["TAILF", "VSS"], "600 fF, removes 2f ripple"),
    ("pmos", "M16", T("20u", "0.13u", 4), P("SA", "TAILF", "VSS"), "level shift, 0.15 V input"),
    ("pmos", "M17", T("20u", "2u", 4), P("VDD", "N1", "XA1"), "shifter bias"),
    ("pmos", "M18", T("20u", "0.5u", 4), P("XA1", "VBP", "SA"), "shifter bias cascode"),
    ("pmos", "M19", T("20u", "0.13u", 4), P("SB", "DB", "VSS"), "level shift, 0.15 V input"),
    ("pmos", "M20", T("20u", "2u", 4), P("VDD", "N1", "XB1"), "shifter bias"),
    ("pmos", "M21", T("20u", "0.5u", 4), P("XB1", "VBP", "SB"), "shifter bias cascode"),
    ("nmos", "M22", T("4u", "8u", 1), N("XA", "SB", "OT"), "input pair, long for offset"),
    ("nmos", "M23", T("4u", "8u", 1), N("VC", "SA", "OT"), "input pair, long for offset"),
    ("nmos", "M24", UNIT, N("OT", "IREF", "VSS"), "20 uA tail"),
    ("pmos", "M25", T("80u", "4u", 16), P("VDD", "XA", "XA"), "load, weak inversion"),
    ("pmos", "M26", T("80u", "4u", 16), P("VDD", "XA", "VC"), "load, weak inversion"),
    ("cap", "C2", "w=20u l=20u", ["VC", "CZ"], "0.6 pF miller, 9 to 17% overshoot"),
    ("res", "R2", "w=1u l=8u", ["CZ", "DB"], "2k nulling zero"),
]
# bus follower
dev += [("nmos", "M27", T("160u", "0.13u", 16), N("VDD", "VC", "BUS"), "bus driver, low vgs at ss")]
for k in range(4):
    dev.append(("nmos", f"M{28 + k}", UNIT, N("BUS", "IREF", "VSS"), "follower bias, 80 uA"))
# base group and bits, gate switched
dev += [
    ("nmos", "M32", T("13u", "0.13u", 13), N("BUS", "EN", "GB"), "gate switch, 5 ns"),
    ("nmos", "M33", T("1u", "0.13u", 1), N("GB", "ENB", "VSS"), "gate pull-down"),
    ("nmos", "M34", T("200u", "2u", 40), N("TAIL", "GB", "VSS"), "10 units, code 0 under 440 mV at 2.6 GHz"),
]
index = 35
for bit in range(5):
    n = 2 ** bit
    dev += [
        ("nmos", f"M{index}", T(f"{2 * n}u", "0.13u", 2 * n), N("BUS", f"B{bit}", f"H{bit}"), "gate switch"),
        ("nmos", f"M{index + 1}", T(f"{2 * n}u", "0.13u", 2 * n), N(f"H{bit}", "EN", f"G{bit}"), "gate switch"),
        ("nmos", f"M{index + 2}", T("1u", "0.13u", 1), N(f"G{bit}", f"B{bit}B", "VSS"), "gate pull-down"),
        ("nmos", f"M{index + 3}", T("1u", "0.13u", 1), N(f"G{bit}", "ENB", "VSS"), "gate pull-down"),
        ("nmos", f"M{index + 4}", T(f"{20 * n}u", "2u", 4 * n), N("TAIL", f"G{bit}", "VSS"), f"{n} unit{'s' if n > 1 else ''}"),
    ]
    index += 5
dev.append(("nmos", f"M{index}", UNIT, N("IBN", "IREF", "VSS"), "vbn replica feed, always on"))
# wire loads
dev += [
    ("para", "C3", "C=20f", ["BUS", "VSS"], "bus wiring"),
    ("para", "C4", "C=10f", ["TAIL", "VSS"], "tail strap"),
    ("para", "C5", "C=5f", ["IREF", "VSS"], "bias line"),
    ("para", "C6", "C=3f", ["DB", "VSS"], "sense node"),
]
sheet = Sheet()
sheet.pins(ports)
for kind, name, size, nets, reason in dev:
    sheet.device(kind, name, nets, size, reason)
sheet.write(Path(__file__).with_name("tail_dac.sch"))
