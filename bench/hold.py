"""Held tail code: the sequencer trims at the row's supply and temperature, and the code it chooses is then
stored and driven through TAIL_SET with TAIL_SEL high, as the README's tester procedure does, at 85 C and
1.08 V and at -20 C and 1.32 V.

Each condition is its own ngspice run, and the two held runs go side by side. After a first transient the
sequencer's d_cosim instance reads no inputs in a second one, so a held run inside the trim deck would never
see TAIL_SET (design failures).
The held decks take the trim deck's header with its temperature and supply replaced; the process, resistor
and capacitor corners stay the corner's. Every run is product mode on the whole macro, with the four drawn
blocks as signoff gives them, and prints nothing unless the core oscillates and the sequencer finishes."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HOT = (85, 1.08)
COLD = (-20, 1.32)
TRIM_NS = 800
HELD_NS = 300
# a held run whose swing still moves by more than SETTLED_PCT between its last two 20 ns windows is run again
# for HELD_LONG_NS, and fails if it has not settled then: with the unshielded coil at -20 C and 1.32 V the swing
# still fell by 1.4 to 3.0% in 20 ns at 300 ns (design failures)
SETTLED_PCT = 0.25
HELD_LONG_NS = 2000
# a swing below this is a core that does not oscillate, not a figure
LEAST_SWING_MV = 100


def conditions(header, temp, vdd):
    """The header with its temperature and supply replaced, each of which it must hold once."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", header)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise ValueError(f"the header holds {temps} .temp and {supplies} .param vdd lines, not one of each")
    return text


def deck(header, netlist, macro, band, vtune, held_code=None, held_ns=HELD_NS):
    """Trim run (held_code None): EN at 10 ns, reset released at 20 ns, START at 22 ns and a 40 MHz clock, as
    in the trim deck. Held run: the code on TAIL_SET, TAIL_SEL high at 5 ns, EN at 10 ns, the sequencer in reset
    and no clock."""
    held = held_code is not None
    bits = [(band >> bit) & 1 for bit in range(5)]
    band_pins = "\n".join(f"vband{bit} band{bit}_drive 0 {{vdd * {value}}}\nrband{bit} band{bit}_drive band{bit} 200"
                          for bit, value in enumerate(bits))
    set_bits = [(held_code >> bit) & 1 for bit in range(5)] if held else [0] * 5
    set_pins = "\n".join(f"vset{bit} set{bit}_drive 0 {{vdd * {value}}}\nrset{bit} set{bit}_drive tail_set{bit} 200"
                         for bit, value in enumerate(set_bits))
    if held:
        sequencer = """vrst rst_drive 0 0
vstart start_drive 0 0
vclk clk_drive 0 0
vsel sel_drive 0 pwl(0 0 5n 0 {5n + edge} {vdd})"""
        stop, start = held_ns, held_ns - 20
    else:
        sequencer = """vrst rst_drive 0 pwl(0 0 20n 0 {20n + edge} {vdd})
vstart start_drive 0 pwl(0 0 22n 0 {22n + edge} {vdd})
vclk clk_drive 0 pulse(0 {vdd} 5n {edge} {edge} {12.5n - edge} 25n)
vsel sel_drive 0 0"""
        stop, start = TRIM_NS, TRIM_NS - 40
    return f"""{'held' if held else 'trimmed'} tail code, whole macro
.include {header}
.include {netlist}
.include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {ROOT}/spice/coil.spice
.include {macro}
.param edge=200p

vdd vdd 0 {{vdd}}
iref_source 0 iref 20u
riref_source iref 0 1meg
vref_source vref_drive 0 0.8
rvref_source vref_drive vref 1k
vtune_source vtune_drive 0 {vtune}
rvtune_source vtune_drive vtune 1k
{band_pins}

ven en_drive 0 pwl(0 0 10n 0 {{10n + edge}} {{vdd}})
{sequencer}
ren en_drive en 200
rrst rst_drive rst_n 200
rstart start_drive start 200
rclk clk_drive clk 200
rsel sel_drive tail_sel 200
{set_pins}

xcoil p m 0 coil
xdut vdd 0 p m en band0 band1 band2 band3 band4 vtune iref vref clk rst_n start
+ tail_sel tail_set0 tail_set1 tail_set2 tail_set3 tail_set4 tail0 tail1 tail2 tail3 tail4 done outp outm
+ rictanktrim
xload_p outp 0 cap_cmim w=3.65u l=3.65u
xload_m outm 0 cap_cmim w=3.65u l=3.65u
ikick p m pulse(0 20u 12n 100p 100p 1n 1)

* as in the trim deck: trapezoidal integration, and trtol 20 with an XSPICE instance in the circuit
.option method=trap reltol=2e-3 trtol=20 xtrtol=20

.control
save p m tail0 tail1 tail2 tail3 tail4 done vdd
tran 10p {stop}n 0 10p
let diff = v(p) - v(m)
let half = mean(v(vdd)) / 2
meas tran peak max diff from={start}n to={stop}n
meas tran trough min diff from={start}n to={stop}n
meas tran early_peak max diff from={start - 20}n to={start}n
meas tran early_trough min diff from={start - 20}n to={start}n
meas tran cross_first when diff=0 rise=1 from={start}n
meas tran cross_last when diff=0 rise=9 from={start}n
meas tran bit0 find v(tail0) at={stop}n
meas tran bit1 find v(tail1) at={stop}n
meas tran bit2 find v(tail2) at={stop}n
meas tran bit3 find v(tail3) at={stop}n
meas tran bit4 find v(tail4) at={stop}n
meas tran done_level find v(done) at={stop}n
let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half)
let done = done_level gt half
let swing_mv = 1e3 * (peak - trough) / 2
let drift_pct = 100 * ((peak - trough) / (early_peak - early_trough) - 1)
let f_ghz = 8e-9 / (cross_last - cross_first)
echo "code = $&code"
echo "done = $&done"
echo "swing_mv = $&swing_mv"
echo "drift_pct = $&drift_pct"
echo "f_ghz = $&f_ghz"
.endc
.end
"""


def start(work, name, text):
    """Start one deck in ngspice, in the background."""
    (work / f"{name}.sp").write_text(text)
    with open(work / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)


def figures(work, name, process):
    """Wait for a run and return its figures; any ngspice error or missing figure stops the bench."""
    returncode = process.wait()
    log = (work / f"{name}.log").read_text()
    if returncode != 0 or re.search(r"^Error|measure.*failed|no such vector", log, re.M | re.I):
        sys.exit(f"ngspice failed in the {name} run, see {work / (name + '.log')}")
    printed = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    wanted = ("code", "done", "swing_mv", "drift_pct", "f_ghz")
    missing = [key for key in wanted if key not in printed]
    if missing:
        sys.exit(f"the {name} run printed no {', '.join(missing)}, see {work / (name + '.log')}")
    values = {key: float(printed[key]) for key in wanted}
    if not values["swing_mv"] >= LEAST_SWING_MV or not values["f_ghz"] > 0:
        sys.exit(f"the core does not oscillate in the {name} run ({values['swing_mv']} mV), so it gives no figure")
    return values


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    band = int(float(os.environ["SIGNOFF_BAND"]))
    vtune = float(os.environ["SIGNOFF_VTUNE"])

    macro = work / "rictanktrim.spice"
    macro.write_text((ROOT / "spice/rictanktrim.spice").read_text()
                     .replace("$ROOT", str(ROOT)).replace(".include vco.spice", f".include {ROOT}/spice/vco.spice"))
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(
        f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))

    (work / "trim_header.spice").write_text(header)
    trim = figures(work, "trim", start(work, "trim", deck(work / "trim_header.spice", netlist, macro, band, vtune)))
    if trim["done"] != 1:
        sys.exit("the sequencer did not raise DONE in the trim run")
    code = int(trim["code"])

    # the two held runs are independent, one ngspice thread each
    runs = {}
    for name, (temp, vdd) in (("hot", HOT), ("cold", COLD)):
        (work / f"{name}_header.spice").write_text(conditions(header, temp, vdd))
        runs[name] = start(work, name, deck(work / f"{name}_header.spice", netlist, macro, band, vtune, code))
    held = {name: figures(work, name, process) for name, process in runs.items()}
    moving = [name for name, values in held.items() if abs(values["drift_pct"]) > SETTLED_PCT]
    longer = {name: start(work, f"{name}_long", deck(work / f"{name}_header.spice", netlist, macro, band, vtune, code,
                                                     HELD_LONG_NS)) for name in moving}
    for name, process in longer.items():
        held[name] = figures(work, f"{name}_long", process)
        if abs(held[name]["drift_pct"]) > SETTLED_PCT:
            sys.exit(f"the {name} run's swing still moves by {held[name]['drift_pct']:.3f}% in 20 ns after {HELD_LONG_NS} ns")

    print(f"trim_code = {code}")
    print(f"trim_swing_mv = {trim['swing_mv']:.2f}")
    print(f"trim_f_ghz = {trim['f_ghz']:.4f}")
    for name, values in held.items():
        if int(values["code"]) != code:
            sys.exit(f"the {name} run's TAIL pins read code {int(values['code'])}, not the stored {code}")
        print(f"{name}_swing_mv = {values['swing_mv']:.2f}")
        print(f"{name}_drift_pct = {values['drift_pct']:.3f}")
        print(f"{name}_held_ns = {HELD_LONG_NS if name in longer else HELD_NS}")
        print(f"{name}_f_ghz = {values['f_ghz']:.4f}")


if __name__ == "__main__":
    main()
