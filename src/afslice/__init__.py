"""afslice: pitch-matched 4:2 compressor datapath cells for SKY130."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]   # project root (src layout, editable install)
VIEWS = ROOT / "views"
BUILD = ROOT / "build"
