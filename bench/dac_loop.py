import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loop(netlist, cell="tail_dac", inputs=("SB", "SA")):
    """Return the netlist with the gates of the amplifier's input pair moved to break nodes, and a copy of
    each pair device left on its input net as its load. The first input's break node takes the injected
    signal and the second's is held. Both the bus loop and the TAIL sense path are then open, and the
    Miller network from VC to DB stays whole in the forward path."""
    lines = joined_lines(netlist)
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends", lines[i], re.I)), None)
    if end is None:
        raise ValueError(f"subcircuit {cell} has no .ends")
    ground = lines[start].split()[-1].lower()

    broken = {net: [] for net in inputs}
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) < 6 or fields[0][0].upper() not in "XM" or fields[5].lower() not in MOS_MODELS:
            continue
        for net in inputs:
            if fields[2].lower() == net.lower():
                broken[net].append(index)
    for net, found in broken.items():
        if not found:
            raise ValueError(f"no device in {cell} has its gate on {net}")

    added, copied = [], {}
    for net, found in broken.items():
        for index in found:
            fields = lines[index].split()
            load = list(fields)
            load[0] = fields[0] + "_load"
            for position in (1, 3, 4):
                if fields[position].lower() != ground:
                    load[position] = copied.setdefault(fields[position].lower(), f"{fields[position]}_copy")
            fields[2] = f"{net}_break"
            lines[index] = " ".join(fields)
            added.append(" ".join(load))

    # DC through the inductors, AC into the first input and the second held
    first, second = inputs
    added += [
        f"lbreak1 {first} {first}_break 1e6",
        f"lbreak2 {second} {second}_break 1e6",
        f"cinject {first}_break inject 1",
        f"chold {second}_break 0 1",
        "vinject inject 0 dc 0 ac 1",
    ]
    added += [f"ecopy{index} {copy} 0 {name} 0 1" for index, (name, copy) in enumerate(sorted(copied.items()), 1)]
    lines[end:end] = added
    return "\n".join(lines) + "\n", sum(len(found) for found in broken.values())


def phase_margin(frequency, loop):
    """Phase margin in degrees, and the unity-gain frequency, of a loop gain T(f) that is positive at DC."""
    if len(frequency) != len(loop) or len(frequency) < 3:
        raise ValueError("loop gain needs at least three points and one value a frequency")
    if any(not math.isfinite(abs(value)) for value in loop):
        raise ValueError("loop gain holds a value that is not a number")
    if abs(loop[0]) <= 1:
        raise ValueError("loop gain is not above 1 at the first frequency")
    if abs(cmath.phase(loop[0])) > math.pi / 2:
        raise ValueError("loop gain is not positive at the first frequency, so the loop is not negative feedback")

    phase = [math.degrees(cmath.phase(loop[0]))]
    for value in loop[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)

    for index in range(1, len(loop)):
        if phase[index] > 90:
            raise ValueError("loop gain leads by more than 90 degrees, a right-half-plane pole that a margin can't describe")
        if abs(loop[index]) <= 1 < abs(loop[index - 1]):
            low, high = math.log(abs(loop[index - 1])), math.log(abs(loop[index]))
            share = low / (low - high)
            log_f = math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1]))
            crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
            if crossing_phase > 0:
                raise ValueError("loop gain leads at its unity-gain frequency, so it has a right-half-plane pole")
            return 180 + crossing_phase, math.exp(log_f)
    raise ValueError("loop gain never falls to 1")


def deck(header, netlist, tail_code):
    bits = [(tail_code >> bit) & 1 for bit in range(5)]
    drives = "\n".join(f"vt{bit} t{bit}_drive 0 {{{value} * vdd}}\nrt{bit} t{bit}_drive t{bit} 200"
                       for bit, value in enumerate(bits))
    return f"""tail DAC bus loop, broken at the amplifier input pair
.include {header}
.include {netlist}
.include {ROOT}/spice/coil.spice
.include {ROOT}/spice/vco.spice
.param pgs=0

vdd vdd 0 {{vdd}}
iref_source 0 iref 20u
riref_source iref 0 1meg
vref_source vref_drive 0 0.8
rvref_source vref_drive vref 1k
vtune_source vtune_drive 0 1.0
rvtune_source vtune_drive vtune 1k
ven en_drive 0 {{vdd}}
ren en_drive en 200
vband band_drive 0 {{vdd}}
rband band_drive band 200
vclk clk_drive 0 0
rclk clk_drive clk 200
{drives}

xcoil p m 0 coil
xdut p m vtune iref vref en t0 t1 t2 t3 t4 band band band band band clk above outp outm vdd 0 vco
xload_p outp 0 cap_cmim w=3.65u l=3.65u
xload_m outm 0 cap_cmim w=3.65u l=3.65u

.control
option num_threads=1
ac dec 40 1k 10g
let loop = -(v(xdut.xdac.sb) - v(xdut.xdac.sa)) / (v(xdut.xdac.sb_break) - v(xdut.xdac.sa_break))
wrdata loop.txt real(loop) imag(loop)
.endc
.end
"""


def read_loop(path):
    frequency, loop = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"unexpected line in {path}: {line}")
        frequency.append(float(fields[0]))
        loop.append(complex(float(fields[1]), float(fields[3])))
    return frequency, loop


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    work = Path(os.environ["SIGNOFF_DIR"])
    tail_code = int(float(os.environ["SIGNOFF_TAIL_CODE"]))

    text, devices = break_loop(netlist.read_text())
    (work / "broken.spice").write_text(text)
    (work / "dac_loop.sp").write_text(deck(header, work / "broken.spice", tail_code))
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    run = subprocess.run(["ngspice", "-b", "dac_loop.sp"], cwd=work, capture_output=True, text=True)
    (work / "dac_loop.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.M):
        sys.exit(f"ngspice failed, see {work / 'dac_loop.log'}")

    frequency, loop = read_loop(work / "loop.txt")
    margin, unity = phase_margin(frequency, loop)
    print(f"pair_devices = {devices}")
    print(f"dc_gain_db = {20 * math.log10(abs(loop[0])):.2f}")
    print(f"unity_mhz = {unity / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
