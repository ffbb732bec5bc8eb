"""The detector logic's self-checking Icarus bench passes (make test-logic)."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_logic_rtl_bench_passes():
    run = subprocess.run(["make", "-s", "test-logic"], cwd=ROOT, capture_output=True,
                         text=True, timeout=1200)
    out = run.stdout + run.stderr
    closing = [l for l in out.splitlines() if re.fullmatch(r"\d+ passed, \d+ failed", l)]
    assert closing, f"no closing line from make test-logic:\n{out[-3000:]}"
    passed, failed = map(int, re.findall(r"\d+", closing[-1]))
    assert run.returncode == 0 and failed == 0, out[-3000:]
    assert passed >= 240, closing[-1]   # 226 cases, 8 of overlapping write pulses, 5 of events
                                        # at the window's opening, 1 of the event and overlap monitors
