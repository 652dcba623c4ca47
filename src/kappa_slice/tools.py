"""The machine's kit and tools: PDK_ROOT and programs on PATH. A missing one is an error naming it."""
from __future__ import annotations

import os
import shutil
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
