# Block layouts

from pathlib import Path

from .. import magic
from . import core_layout, drive_layout, qaf_layout, top_layout

# Block cells whose layouts are drawn
DRAWN = {"quadrupler_core": core_layout.draw, "drive": drive_layout.draw, "qaf": qaf_layout.draw, "quadrupler": top_layout.draw}


def build(name: str, build: Path) -> magic.BuildResult:
    """Draw one block with every cell under it, and refuse a rule error."""
    drawn = DRAWN[name]()
    result = magic.run(drawn.layout, Path(build), timeout_s=1800)
    if result.drc_count:
        reasons = "; ".join(f"{why} ({count})" for why, count in result.drc_reasons)
        raise magic.LayoutError(f"{name}: Magic finds {result.drc_count} rule errors: {reasons}")
    return result
