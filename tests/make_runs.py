import os
import stat
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make(*arguments):
    # the flags of a make that runs these tests must not reach the one under test
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    return subprocess.run(["make", "--no-print-directory", "-s", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def fake_python(folder, module, present):
    """A python that records each call and answers "import MODULE" as present or missing."""
    log = folder / "calls.txt"
    script = folder / "python"
    script.write_text(f"""#!/bin/sh
echo "$*" >> {log}
case "$*" in
    "-c import {module}") exit {0 if present else 1} ;;
esac
exit 0
""")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script, log
