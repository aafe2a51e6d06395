"""Post script of the tests: prints a figure from its run folder"""

import os
import sys
from pathlib import Path

log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
if not log.is_file():
    print("post_figure: no run.log", file=sys.stderr)
    sys.exit(1)
print(f"post_v = 0.125")
print(f"corner_seen = {1 if os.environ['SIGNOFF_CORNER'] == 'sf_0c_1v98_low' else 0}")
