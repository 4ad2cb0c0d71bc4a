import os
import re
import sys
import subprocess
import threading
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath {ROOT} )
"""

# ngspice reports some failures only in its log and still exits with 0
FAILURE = re.compile(r"(^|\s)(error|fatal|aborted|singular matrix|timestep too small)", re.IGNORECASE)
HARMLESS = re.compile(r"warning|no such vector as 'alli|^\s*$", re.IGNORECASE)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def run(deck, name, folder, timeout=1800):
    """Run one ngspice deck in folder and return its log; any error fails.
    The child's own CPU time is appended to the log, so that decks can run
    side by side."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as output:
        process = subprocess.Popen(
            ["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT
        )
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text() + f"\nchild CPU seconds = {cpu:.3f}\n"
    log_path.write_text(log)
    if process.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {process.returncode}, or ran past {timeout} s")
    for line in log.splitlines():
        if FAILURE.search(line) and not HARMLESS.search(line):
            raise MeasureError(f"{name}: {line.strip()}")
    return log


def results(log, name):
    """Values echoed by a deck as 'result key=value ...' lines."""
    found = {}
    for line in log.splitlines():
        if line.startswith("result "):
            for item in line.split()[1:]:
                key, _, value = item.partition("=")
                try:
                    found[key] = float(value)
                except ValueError as error:
                    raise MeasureError(f"{name}: {item} is not a number") from error
    if not found:
        raise MeasureError(f"{name}: no result line")
    return found


def cpu_seconds(log):
    match = re.findall(r"^child CPU seconds = ([0-9.]+)$", log, re.MULTILINE)
    if not match:
        raise MeasureError("no CPU time in the log")
    return float(match[-1])


def guarded(main):
    """Run a bench's main; a measurement or simulation error fails the bench."""
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def deck_from(path, header, netlist, **params):
    """A plain deck of benches/ made ready to run: its title line, then the
    models, the cells and the .param lines that the script sets."""
    title, _, body = Path(path).read_text().partition("\n")
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n" + body


def filled(deck, values):
    """Deck text with new values for some of its .param lines' parameters. Every
    name must be set exactly once in the deck, and nothing else changes."""
    lines = deck.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.])({re.escape(name)}=)(\S+)", re.IGNORECASE)
        found = [
            (index, match)
            for index, line in enumerate(lines)
            if line.lower().startswith(".param")
            for match in pattern.finditer(line)
        ]
        if len(found) != 1:
            raise MeasureError(f"the deck's .param lines set {name} {len(found)} times, not once")
        index, match = found[0]
        text = value if isinstance(value, str) else f"{value:.9g}"
        lines[index] = lines[index][:match.start(2)] + text + lines[index][match.end(2):]
    return "\n".join(lines) + "\n"


def link_includes(env, folder):
    """Decks filled by filled() include header.spice and cells.spice from their
    run folder."""
    for name, path in (("header.spice", env["SIGNOFF_HEADER"]), ("cells.spice", env["SIGNOFF_NETLIST"])):
        target = Path(folder) / name
        if not target.exists() or target.resolve() != Path(path).resolve():
            target.write_text(f".include {Path(path).resolve()}\n")


def run_keeping(deck, name, folder, outputs):
    """Run a deck that writes fixed file names, keep them under the names that
    outputs maps them to, and return the log."""
    folder = Path(folder)
    for written in outputs:
        (folder / written).unlink(missing_ok=True)
    log = run(deck, name, folder)
    for written, kept in outputs.items():
        if not (folder / written).exists():
            raise MeasureError(f"{name}: {written} was not written")
        (folder / written).replace(folder / kept)
    return log
