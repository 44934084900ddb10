import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def run_post(script, folder, *arguments, vdd="1.8", timeout=60):
    # a post script as signoff runs it, with the run folder and supply from the environment alone
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, f"benches/{script}", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=timeout)
