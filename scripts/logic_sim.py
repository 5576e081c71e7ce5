# ---------------------------------------------------------------------------
# logic_sim.py  compile and run an Icarus testbench
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess

from logic_reports import ReportError, check_simulation

ROOT = pathlib.Path(__file__).resolve().parents[1]


def work_folder(name):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def call(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ReportError(f"{command[0]} did not start: {error}") from None


def run_testbench(name, top, sources, end_marker):
    """Compile and run top; the log's text once the run is known to be whole."""
    folder = work_folder(name)
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    image.unlink(missing_ok=True)

    iverilog = os.environ.get("IVERILOG", "iverilog")
    compiled = call([iverilog, "-g2012", "-Wall", "-s", top, "-o", str(image)]
                    + [str(ROOT / source) for source in sources], folder)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        print(compiled.stdout + compiled.stderr)
        raise ReportError(f"{top} did not compile")

    ran = call([os.environ.get("VVP", "vvp"), "-n", str(image)], folder)
    text = ran.stdout + ran.stderr
    log.write_text(text)
    check_simulation(text, ran.returncode, end_marker)
    return text
