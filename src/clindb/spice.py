import re
import shutil
import subprocess
from pathlib import Path

# ngspice takes these only from a .spiceinit in the folder it runs in.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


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


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
_RECORD = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({_NUMBER})$", re.IGNORECASE)


def read_records(text, error, what):
    """(line number, name, value) of every 'name = number' line that ngspice printed, blank lines skipped.

    nan and inf are read as numbers, so the caller can name the value that
    is not finite.
    """
    records = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        match = _RECORD.match(line)
        if match is None:
            raise error(f"unparsed line {number} of the {what}: {line!r}")
        records.append((number, match.group(1), float(match.group(2))))
    if not records:
        raise error(f"the {what} are empty")
    return records


_TROUBLE = re.compile(r"error|aborted|singular|too small|cannot|not found", re.IGNORECASE)


def schematic_deck(bench_text, netlists, kit_dir, corner="tt", vdd_v=3.3, temperature_c=27.0, seed=1):
    """The bench with the kit's models, the corner, a fixed seed and the cells, as signoff would give them."""
    title, _, body = bench_text.partition("\n")
    library = Path(kit_dir) / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [title, f".lib {library} {corner}", f".option seed={seed}", f".param vdd={vdd_v:g}",
             f".temp {temperature_c:g}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join(lines) + "\n" + body


def run_bench(bench_text, name, netlists, folder, kit_dir, error, corner="tt", vdd_v=3.3, temperature_c=27.0,
              ngspice="ngspice", timeout=600.0):
    """Run a bench deck on the schematic at one corner and return its log, refusing any line that reports trouble."""
    text = schematic_deck(bench_text, netlists, kit_dir, corner, vdd_v, temperature_c)
    log = run_batch(text, f"{name}.sp", folder, error, ngspice, timeout, f"{name}.log",
                    {".spiceinit": SPICEINIT}).read_text()
    for number, line in enumerate(log.splitlines(), 1):
        if _TROUBLE.search(line):
            raise error(f"ngspice reports on line {number} of the {name} log: {line.strip()}")
    return log


def cards(text):
    """Lines of a SPICE netlist with their continuations joined, without comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("the netlist begins with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines
