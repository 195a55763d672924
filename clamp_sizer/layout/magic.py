# ---------------------------------------------------------------------------
# magic.py  Batch runner of Magic on the sky130A kit
# ---------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

TIMEOUT_S        = 600
LOG_TAIL_LINES   = 40
DONE_MARK        = "magic script done"


class MagicError(RuntimeError):
    pass


def _rcfile(pdk_root):
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise MagicError(f"no Magic startup file for sky130A at {rcfile}")
    return rcfile


def _tail(text):
    return "\n".join(text.splitlines()[-LOG_TAIL_LINES:])


def run_magic(script, workdir, outputs):
    """Run a Tcl script in batch Magic from workdir and check that it wrote outputs."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set, so the sky130A kit cannot be found")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(_rcfile(pdk_root)), str(script)]

    # Stale outputs
    for output in outputs:
        Path(output).unlink(missing_ok=True)

    log = Path(workdir) / (Path(script).stem + ".log")
    try:
        result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise MagicError("magic is not installed or not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic ran longer than {TIMEOUT_S} s on {script}") from error
    log.write_text(result.stdout + result.stderr)

    # Verdict
    if result.returncode != 0:
        raise MagicError(f"magic exited with {result.returncode} on {script}, log {log}:\n"
                         + _tail(result.stdout + result.stderr))
    if DONE_MARK not in result.stdout:
        raise MagicError(f"magic stopped before the end of {script}, log {log}:\n"
                         + _tail(result.stdout + result.stderr))
    missing = [str(output) for output in outputs if not Path(output).is_file()]
    if missing:
        raise MagicError(f"magic wrote no {', '.join(missing)}, log {log}")
    return log
