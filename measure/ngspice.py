"""One ngspice batch run in a folder of its own, with the kit's start-up file."""

import os
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def run_deck(folder, name, text, timeout):
    """Write the deck name.sp into folder, run it, keep its log as name.log.

    Raises RuntimeError on a time-out, a non-zero exit or any line of the log that
    mentions an error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{folder.name}/{name}: ngspice timed out after {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"{folder.name}/{name}: ngspice failed: {errors[0] if errors else result.returncode}")
