import os
import pathlib
import shutil
import sys

# STAND-IN for the kit's run_drc.py, steered by the test through the environment
run_dir = next(argument.split("=", 1)[1] for argument in sys.argv if argument.startswith("--run_dir="))
report = os.environ.get("STAND_IN_REPORT", "")
if report:
    shutil.copy(report, pathlib.Path(run_dir) / "stand_in_full.lyrdb")
print(os.environ.get("STAND_IN_SAYS", ""))
sys.exit(int(os.environ.get("STAND_IN_EXIT", "0")))
