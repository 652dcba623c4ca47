# ------------------------------------------------------------------------------------------
# tools.py   the machine's kit, programs and atomic file writes
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import shutil
import tempfile
from pathlib import Path


class ToolError(Exception):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    root_path = Path(root)
    if not (root_path / "sky130A").is_dir():
        raise ToolError(f"PDK_ROOT={root} holds no sky130A")
    return root_path


def require(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise ToolError(f"{tool} is not on PATH")
    return path


def write_atomic(path: Path, text: str) -> Path:
    """Write beside path, then rename (mode 0644): a failure leaves no half-written file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return path
