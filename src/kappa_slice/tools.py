"""The machine's kit and tools: PDK_ROOT and programs on PATH. A missing one is an error naming it.
And write_atomic, the one way a command writes a file it finishes: beside it, then renamed."""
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
    p = Path(root)
    if not (p / "sky130A").is_dir():
        raise ToolError(f"PDK_ROOT={root} holds no sky130A")
    return p


def require(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise ToolError(f"{tool} is not on PATH")
    return path


def write_atomic(path: Path, text: str) -> Path:
    """Write text to a temporary file beside path and rename it into place (mode 0644): a failure
    leaves no half-written file, and the temporary one is removed."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path
