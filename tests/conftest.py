import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches/post", "gmid", "scripts", "scripts/plots"):
    sys.path.insert(0, str(ROOT / folder))
