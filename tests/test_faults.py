# ------------------------------------------------------------------------------------------
# test_faults.py   planted fault patches applied to a copy
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
PARTS = ("cells", "rules", "src")

sys.path.insert(0, str(ROOT / "tests"))
import nombal  # noqa: E402

# device names, and diffusion under the axis's top bar
PROBE = """
import json, sys
from pathlib import Path
from kappa_slice import build, rules
from kappa_slice.cells import sablxor2
table = rules.load("rules/t16.py")
canvas, schematic, _ = build.draw_cell("ks_sablxor2", table, Path("."))
middle = canvas.width // 2
top = sablxor2.levels(table)["tbar"]
axis = [r for layer, r in canvas.shapes if layer == "diff.drawing" and r[0] <= middle <= r[2]
        and r[1] <= (top[0] + top[1]) // 2 <= r[3]]
print(json.dumps({"schematic": sorted(d.name for d in schematic.devices),
                  "drawn": sorted(d.name for d in canvas.devices), "axis_diffusion": len(axis)}))
"""


def drawing(project: Path) -> dict:
    result = subprocess.run([sys.executable, "-c", PROBE], cwd=project, capture_output=True, text=True,
                            env={"PYTHONPATH": str(project / "src"), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr[-2000:]
    return json.loads(result.stdout)


def test_no_balance_patch_removes_mbal(tmp_path):
    patch = ROOT / "tests/faults/sablxor2_no_balance.patch"
    assert patch.read_text().splitlines()[0].startswith("This is a deliberate test bug")

    before = drawing(nombal.copy_project(tmp_path / "before", PARTS))
    assert "MBAL" in before["schematic"] and "MBAL" in before["drawn"]
    assert before["axis_diffusion"] == 1

    copy = nombal.copy_project(tmp_path / "copy", PARTS)
    r = subprocess.run(["git", "apply", str(patch)], cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    after = drawing(copy)
    assert "MBAL" not in after["schematic"] and "MBAL" not in after["drawn"]
    assert after["axis_diffusion"] == 0
    assert set(before["drawn"]) - set(after["drawn"]) == {"MBAL"}
