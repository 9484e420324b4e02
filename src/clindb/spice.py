import shutil
import subprocess
from pathlib import Path


def run_batch(deck_text, deck_name, folder, error, ngspice="ngspice", timeout=600.0, log_name=None, files=None,
              where=""):
    """Write the deck into folder, run ngspice -b on it and return the path of its log.

    Every failure to run raises error with one line. ngspice exits with 0
    after an aborted analysis or a failed measurement, so the caller still
    reads the log before it takes any value.
    """
    program = shutil.which(ngspice)
    if program is None:
        raise error(f"{ngspice} not found on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / deck_name).write_text(deck_text)
    try:
        result = subprocess.run([program, "-b", deck_name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise error(f"ngspice{where} did not finish within {timeout:g} s") from None
    except OSError as failure:
        raise error(f"cannot start {program}: {failure.strerror}") from None

    log = folder / (log_name or Path(deck_name).with_suffix(".log").name)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode}{where}, see {log}")
    return log
