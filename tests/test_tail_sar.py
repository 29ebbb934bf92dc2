import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_directed_sequencer_bench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    binary = tmp_path / "tail_sar_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/tail_sar_tb.sv"), str(ROOT / "rtl/tail_sar.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert "0 failures" in lines and "PASS" in lines, result.stdout
