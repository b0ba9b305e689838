import re
import subprocess
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("stages", [1, 2, 3, 4, 5])
def test_correction_aligns_and_resets(tmp_path, stages):
    image = tmp_path / "correct_tb.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pcorrect_tb.STAGES={stages}", "-o", str(image),
                    str(PROJECT / "rtl" / "vinca_correct.sv"), str(PROJECT / "tests" / "cases" / "correct_tb.sv")],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    found = re.search(r"stages (\d+) errors (\d+) unknowns (\d+)", done.stdout)
    assert found, done.stdout + done.stderr
    assert int(found[1]) == stages
    assert int(found[2]) == 0, done.stdout
    assert int(found[3]) == 0
