"""Where the SG13G2 kit lies."""

import os
from pathlib import Path


def kit_root(error=RuntimeError) -> Path:
    """$PDK_ROOT/ihp-sg13g2; a missing variable or kit raises error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise error(f"there is no ihp-sg13g2 kit in {root}")
    return kit
