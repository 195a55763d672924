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


# ---------------------------------------------------------------------------
# Script pieces
# ---------------------------------------------------------------------------

# Header with a proc that places a generated sky130 device with its cell
# origin at x y. magic::gencell_makecell stands in for the magic::gencell
# wrapper, whose instance naming fails on its first call in batch Magic.
def script_head(cell, kind):
    rule = "# " + "-" * 75
    return [
        rule,
        f"# {cell}.tcl  Magic script of the {cell} layout",
        rule,
        "",
        f"set {cell}_cells {{}}",
        "",
        f"# Generated sky130 {kind} with its cell origin at x y",
        f"proc {cell}_device {{name gencell x y orient parameters}} {{",
        "    set parameters [magic::gencell_defaults $gencell sky130 $parameters]",
        "    set parameters [sky130::${gencell}_check $parameters]",
        "    set cell [magic::gencell_makecell sky130::$gencell {*}$parameters]",
        f"    if {{$cell ni $::{cell}_cells}} {{lappend ::{cell}_cells $cell}}",
        "    box values ${x}um ${y}um ${x}um ${y}um",
        "    getcell $cell $orient child 0 0",
        "    identify $name",
        "    select cell $name",
        "    if {[lindex [box size] 0] == 0} {error \"device $name came out empty\"}",
        "    select clear",
        "}",
        "",
        "if {[catch {",
        "",
    ]


# Labelled pins in the order of the ports
def port_lines(ports, pins, dx, dy):
    lines = []
    for index, port in enumerate(ports, start=1):
        layer, rect = pins[port]
        lines += [rect.tcl(dx, dy), f"label {port} c {layer}", f"port make {index}"]
    return lines


# cells lists the cells written besides the generated devices
def script_tail(cell, cells, gds_path):
    return [
        "",
        f"foreach cell [concat ${cell}_cells {' '.join(cells)}] {{writeall force $cell}}",
        f"gds write {gds_path}",
        "",
        "} error]} {",
        f'    puts stderr "{cell} layout failed: $error"',
        "    exit 1",
        "}",
        f'puts "{DONE_MARK}"',
        "quit -noprompt",
    ]


# Writes the script and runs it, with the Magic cells named in stale removed first
def draw(cell, script_text, build_dir, stale, outputs):
    layout_dir = Path(build_dir) / "layout"
    gds = Path(build_dir) / "gds" / f"{cell}.gds"
    layout_dir.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    script = layout_dir / f"{cell}.tcl"
    script.write_text(script_text)
    for path in stale:
        (layout_dir / path).unlink(missing_ok=True)
    run_magic(script.name, layout_dir, [gds] + [layout_dir / name for name in outputs])
    return gds
