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


MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def model_lines(kit_dir, process="tt", rescap=None, mismatch=False):
    """The kit's model files of a process corner, with its resistors and capacitors at 'high' or 'low' if given."""
    combined = Path(kit_dir) / "libs.tech" / "combined"
    spread = {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
    if rescap not in spread:
        raise ValueError(f"res and cap must be high or low, not {rescap!r}")
    parameter, corner = spread[rescap]
    lines = [f".param MC_MM_SWITCH={int(bool(mismatch))}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/parameters_{kind}.spice"
              for kind in (f"fet_{process}", f"res_{parameter}", f"cap_{parameter}")]
    lines += [f".include {combined}/continuous/{name}.spice" for name in MODEL_FILES]
    lines += [f".include {combined}/corners/{process}.spice", f".include {combined}/corners/{process}/specialized_cells.spice"]
    name = "res_typical__cap_typical" if rescap is None else f"res_{rescap}__cap_{rescap}"
    lines += [f".include {combined}/rescap/{name}.spice", f".include {combined}/rescap/{name}__lin.spice"]
    return lines


def schematic_deck(bench_text, netlists, kit_dir, corner="tt", vdd_v=3.3, temperature_c=27.0, seed=1, sample=None,
                   rescap=None):
    """The bench with the kit's models, the corner, a fixed seed and the cells, as signoff would give them.

    A sample number turns mismatch on and takes the number as its seed, as
    signoff numbers its samples. rescap puts the resistors and capacitors
    at their high or low corner.
    """
    title, _, body = bench_text.partition("\n")
    # The corner's files are included one by one, as signoff does, because
    # .lib takes 3.4 s to find its section in the kit's library.
    lines = [title, *model_lines(kit_dir, corner, rescap, sample is not None),
             f".option seed={seed if sample is None else sample}"]
    lines += [f".param vdd={vdd_v:g}", f".temp {temperature_c:g}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join(lines) + "\n" + body


def run_bench(bench_text, name, netlists, folder, kit_dir, error, corner="tt", vdd_v=3.3, temperature_c=27.0,
              ngspice="ngspice", timeout=600.0, sample=None, rescap=None):
    """Run a bench deck on the schematic at one corner and return its log, refusing any line that reports trouble."""
    text = schematic_deck(bench_text, netlists, kit_dir, corner, vdd_v, temperature_c, sample=sample, rescap=rescap)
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
