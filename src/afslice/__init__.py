"""afslice: pitch-matched 4:2 compressor datapath cells for SKY130."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]   # project root (src layout, editable install)
VIEWS = ROOT / "views"
# build products (never committed); AFSLICE_BUILD gives each pytest-xdist worker its own
BUILD = Path(os.environ.get("AFSLICE_BUILD") or ROOT / "build")
