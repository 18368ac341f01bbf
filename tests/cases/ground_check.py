# klayout -zz -r tests/cases/ground_check.py -rd root=ROOT -rd out=FILE
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(globals()["root"])))

import klayout.db as db  # noqa: E402

from ustor_quad.blocks.quad_hybrid import _check_ground  # noqa: E402

results = {}
for name, width_um in (("at_limit", 30.0), ("past_limit", 30.01), ("narrow", 28.0)):
    region = db.Region(db.Box(0, 0, round(width_um * 1000), 200000))
    try:
        _check_ground(region)
        results[name] = "pass"
    except ValueError as error:
        results[name] = str(error)
try:
    _check_ground("not a region")
    results["garbled"] = "pass"
except Exception as error:  # noqa: BLE001
    results["garbled"] = type(error).__name__
Path(globals()["out"]).write_text(json.dumps(results))
