"""SAR control against its Icarus testbench."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_sar_control_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    build = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(build), str(ROOT / "tests/logic/tb_sar_control.sv"),
                    str(ROOT / "rtl/sar_control.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout)
    summary = re.search(r"^(\d+) checks, (\d+) errors$", result.stdout, re.M)
    assert summary, "the testbench printed no summary"
    assert int(summary.group(1)) > 1000
    assert int(summary.group(2)) == 0
    assert "PASS" in result.stdout.splitlines()
