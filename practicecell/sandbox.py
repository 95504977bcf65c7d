"""Run untrusted student code (Python and the Magic Tcl it writes) in bubblewrap:
the whole file system read-only but for one scratch folder, no network, a time
limit, and every process killed when it runs out."""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path


class SandboxError(RuntimeError):
    pass


@dataclass
class Outcome:
    returncode: int
    stdout: str
    stderr: str
    timed_out: bool


def run(cmd: list[str], scratch: Path, timeout: float, env: dict | None = None) -> Outcome:
    bwrap = shutil.which("bwrap")
    if not bwrap:
        raise SandboxError("bubblewrap (bwrap) is not installed; `make` installs it")
    scratch = scratch.resolve()
    args = [bwrap, "--ro-bind", "/", "/", "--dev", "/dev", "--proc", "/proc",
            "--bind", str(scratch), str(scratch),
            "--unshare-all", "--die-with-parent", "--new-session", "--chdir", str(scratch),
            "--setenv", "HOME", str(scratch), "--setenv", "TMPDIR", str(scratch), "--"] + cmd
    p = subprocess.Popen(args, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                         env=env or os.environ.copy(), start_new_session=True,
                         stdin=subprocess.DEVNULL)
    try:
        out, err = p.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, signal.SIGKILL)
        out, err = p.communicate()
        return Outcome(-9, out, err, True)
    if err.startswith("bwrap:"):
        raise SandboxError(f"the sandbox could not start: {err.strip()}")
    return Outcome(p.returncode, out, err, False)
