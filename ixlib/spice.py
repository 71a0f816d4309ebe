import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ixlib import ROOT, kit

KIT = kit.KIT
RUNS = ROOT / "build" / "spice"

# RUN LIMITS
# Each analysis may have at most ROWS rows. The largest row count in a make char run.log was
# 3,242, and the longest other deck (a flopsheet capture run, 1 ps steps to 24 ns) needs
# 24,000 or more. A session may take at most COMMANDS commands after its deck is loaded, and
# a sequential search sends at most 36 (12 probes of tran, meas and destroy all).
ROWS = 1_000_000
COMMANDS = 200
# ngspice's own defaults, set on every deck so that none can raise them. A diff of two runs of
# each of five of our decks, with and without this line, found the results the same.
ITERATIONS = ".option itl1=100 itl2=50 itl4=10"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"\s*([A-Za-z_][\w.\[\]()#]*)\s*=\s*(\S*)((?:\s+\w+=\s*\S+)*)\s*$")
FAILED = re.compile(r"\s*(?:Error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!|(\S+)\s*=\s*failed\s*$)", re.I)


def failed_measure(line):
    """Name of the measure that a line of ngspice output reports as failed, else None."""
    match = FAILED.match(line)
    return next(group for group in match.groups() if group).lower() if match else None
ERROR = re.compile(r"Error|error:|ERROR|Fatal|FATAL|Timestep too small|simulation\(s\) aborted|"
                   r"no such command|is not a valid|Unable to open|incomplete or empty netlist")
THREADS = re.compile(r"(?im)^\s*set\s+num_threads\s*=\s*(\S+)")
STOPPED = re.compile(r"condition met: stop|simulation interrupted")
RESET = re.compile(r"(?im)^([ \t]*reset[ \t]*)$")
ITERATION = re.compile(r"(?i)\bitl\d+\b")
UNBOUNDED = {"shell", "while", "dowhile", "goto"}  # no count can bound these
UNLIMITING = {"stop", "delete", "resume"}  # these drop or step past the row limit
TRANSIENT = {"tran", ".tran"}
ZERO = re.compile(r"(0+\.?0*|\.0+)[a-z]*", re.I)


class SpiceError(RuntimeError):
    pass


def _label(name, cell, corner):
    where = ", ".join(str(part) for part in (cell, corner) if part)
    return f"{name} ({where})" if where else name


def _screen(text, fail, control=False):
    """Refuse lines that would leave a run without a count to end it. Commands are looked for
    in .control blocks, or on every line when control is true."""
    for line in text.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        command = words[0]
        if command in (".control", ".endc"):
            control = command == ".control"
        elif control and command in UNBOUNDED:
            fail(f"'{line.strip()}': no count bounds a {command} line")
        elif control and command in UNLIMITING:
            fail(f"'{line.strip()}': the row limit is set by ixlib.spice")
        elif command in TRANSIENT and len(words) > 3 and not ZERO.fullmatch(words[3]) and words[3] != "uic":
            # ngspice counts only the rows it keeps, so the steps before a start time are unbounded
            fail(f"'{line.strip()}': a transient must start at 0, because the row limit does not count "
                 f"the steps before its start")
        if ITERATION.search(line):
            fail(f"'{line.strip()}': the iteration limits are set by ixlib.spice ({ITERATIONS})")


def _stop_after(rows):
    # ngspice prints 'condition met' on the row that meets the count, even as the last row, so
    # the breakpoint sits one row past the limit.
    return f"stop after {rows + 1}"


def _limited(text, rows):
    """text with the row limit set again after every reset, because reset clears it."""
    return RESET.sub(lambda match: f"{match[1]}\n{_stop_after(rows)}", text)


def _prepare(deck, name, files, folder, program, fail, rows):
    """Run folder with the kit's .spiceinit and the deck, and the environment and executable to run it."""
    # THREADS AND KIT
    for count in THREADS.findall(deck):
        if not count.isdigit() or int(count) > 1:
            fail(f"'set num_threads={count}': runs are single-threaded")
    title, _, body = deck.partition("\n")
    _screen(body, fail)
    pdk_root = kit.root()
    spiceinit = pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        fail(f"no {KIT} kit under {pdk_root} ({spiceinit} is missing)")

    # RUN FOLDER
    if folder is None:
        RUNS.mkdir(parents=True, exist_ok=True)
        stem = re.sub(r"[^\w.+-]", "_", Path(name).stem)
        folder = Path(tempfile.mkdtemp(prefix=f"{stem}-", dir=RUNS))
    else:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if any(folder.iterdir()):
            fail(f"run folder {folder} is not empty")
    # The copy also sets num_threads=1, because an OpenMP build of ngspice takes 2 threads
    # unless told, whatever OMP_NUM_THREADS says.
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    # The limit block goes straight after the title, ahead of every other .control block. It holds
    # no run, because with -b the analysis cards would then run twice. ngspice refuses a stop
    # before a circuit is loaded, so .spiceinit can't hold it.
    lines = [title, ".control", _stop_after(rows), ".endc", ITERATIONS, _limited(body, rows)]
    deck_path = folder / "deck.sp"
    deck_path.write_text("\n".join(lines).rstrip("\n") + "\n")

    # ENVIRONMENT
    env = kit.environment(pdk_root, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    executable = shutil.which(program, path=env.get("PATH", ""))
    if executable is None:
        fail(f"ngspice not found ({program})")
    return folder, env, executable, deck_path


def run(deck, *, name=None, expect=(), may_fail=(), cell=None, corner=None, files=None,
        folder=None, rows=ROWS, program="ngspice"):
    """Run a deck (text, or the Path of a file) with `ngspice -b` and return {name: value}.

    Every line 'name = number' that ngspice prints (meas, print, echo) is returned,
    with the name in lower case. A measure in may_fail that failed comes back as None.
    An analysis with more than rows rows, and anything else that keeps the run from
    being trusted, raises SpiceError.
    """
    if isinstance(deck, Path):
        name = name or deck.name
        deck = deck.read_text()
    name = name or "deck"
    label = _label(name, cell, corner)

    def fail(reason):
        raise SpiceError(f"{label}: {reason}")

    folder, env, executable, deck_path = _prepare(deck, name, files, folder, program, fail, rows)

    # SIMULATION
    process = subprocess.Popen([executable, "-b", deck_path.name], cwd=folder, env=env, text=True, errors="replace",
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    stdout, stderr = process.communicate()
    log = folder / "run.log"
    log.write_text(stdout + ("\n" + stderr if stderr else ""))
    lines = (stdout + "\n" + stderr).splitlines()
    _check_rows(lines, rows, fail, f"; see {log}")
    if process.returncode != 0:
        first = next((line.strip() for line in lines if ERROR.search(line)), "no error printed")
        fail(f"ngspice exited with {process.returncode} ({first}); see {log}")

    return read_log(lines, expect=expect, may_fail=may_fail, label=label, log=log, rows=rows)


# INTERACTIVE SESSIONS

PROMPT = re.compile(r"^ngspice \d+ -> ")


class Session:
    """One ngspice process in pipe mode that loads a deck once and then takes commands.

    A search decides each step from the last, so its runs share one process rather than
    paying the model load for every probe. Each command() is judged as run() judges a
    whole deck, and everything ngspice prints goes to run.log in the run folder. The
    session takes at most commands commands after the deck is loaded.
    """

    def __init__(self, deck, *, name="session.sp", cell=None, corner=None, files=None, folder=None,
                 rows=ROWS, commands=COMMANDS, program="ngspice"):
        self.label = _label(name, cell, corner)
        self.rows = rows
        self.commands = commands
        self.count = 0
        self.sent = 0
        folder, env, executable, deck_path = _prepare(deck, name, files, folder, program, self.fail, rows)
        self.folder = folder
        self.log = open(folder / "run.log", "w")
        # stderr joins stdout, so that an error lands before the marker of the command that caused it
        self.process = subprocess.Popen([executable, "-p"], cwd=folder, env=env, text=True, errors="replace",
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        bufsize=1)
        self._send(f"source {deck_path.name}")

    def fail(self, reason):
        raise SpiceError(f"{self.label}: {reason}")

    def _stop(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()

    def command(self, text, expect=(), may_fail=()):
        """Run the lines of text and return {name: value} of what they print."""
        if self.count >= self.commands:
            self.fail(f"'{text.splitlines()[0]}' is past the limit of {self.commands} commands; "
                      f"see {self.folder / 'run.log'}")
        self.count += 1
        _screen(text, self.fail, control=True)
        return self._send(_limited(text, self.rows), expect, may_fail)

    def _send(self, text, expect=(), may_fail=()):
        self.sent += 1
        marker = f"@@ixlib-{self.sent}@@"
        if self.process.poll() is not None:
            self.fail(f"ngspice has ended (exit {self.process.returncode}); see {self.folder / 'run.log'}")
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except OSError as error:
            self._stop()
            self.fail(f"ngspice does not take commands ({error}); see {self.folder / 'run.log'}")

        # No deadline is needed, because every analysis ends at its row limit.
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self._stop()
                self.log.flush()
                self.fail(f"ngspice ended before '{text.splitlines()[0]}' was done; see {self.folder / 'run.log'}")
            self.log.write(line)
            line = line.rstrip("\n")
            if line.strip() == marker:
                break
            if PROMPT.match(line):
                continue
            lines.append(line)
        self.log.flush()
        return read_log(lines, expect=expect, may_fail=may_fail, label=self.label, log=self.folder / "run.log",
                        rows=self.rows)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            # quit and the closed input both end ngspice, so reading to the end of its output returns
            self.log.write(self.process.stdout.read())
        self._stop()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
        return False


def read_log(lines, *, expect=(), may_fail=(), label="deck", log=None, rows=ROWS):
    """{name: value} of every 'name = number' line that ngspice printed, with the checks of run()."""
    expect = [figure.lower() for figure in expect]
    may_fail = [figure.lower() for figure in may_fail]
    see = f"; see {log}" if log else ""

    def fail(reason):
        raise SpiceError(f"{label}: {reason}")

    # ROW LIMIT
    _check_rows(lines, rows, fail, see)

    # FAILED MEASURES AND ERRORS
    failed = {name for name in map(failed_measure, lines) if name}
    if failed - set(may_fail):
        fail(f"measure {', '.join(sorted(failed - set(may_fail)))} failed{see}")
    for line in lines:
        if ERROR.search(line) and not FAILED.match(line):
            fail(f"ngspice: {line.strip()}{see}")

    # FIGURES
    values = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or FAILED.match(line):
            continue
        figure, text = match[1].lower(), match[2]
        value = _number(text)
        if value is None:
            fail(f"'{line.strip()}': {text or 'nothing'} is not a number")
        if figure in values and values[figure] != value:
            fail(f"{figure} is printed twice, as {values[figure]:g} and {value:g}")
        values[figure] = value
    for figure in may_fail:
        if figure in failed:
            values[figure] = None
    missing = [figure for figure in dict.fromkeys(expect + may_fail) if figure not in values]
    if missing:
        fail(f"no value for {', '.join(missing)}{see}")
    return values


def _check_rows(lines, rows, fail, see):
    # After the limit is met once, ngspice can pause a later analysis at its first row, so the
    # first stop fails the whole run.
    stopped = next((line.strip() for line in lines if STOPPED.search(line)), None)
    if stopped:
        fail(f"an analysis reached the limit of {rows} rows ('{stopped}'){see}")


def _number(text):
    """A finite float, also from a complex value whose imaginary part is 0 (ngspice prints 'x,0.0e+00')."""
    real, _, imaginary = text.partition(",")
    if not NUMBER.fullmatch(real) or imaginary and not (NUMBER.fullmatch(imaginary) and float(imaginary) == 0):
        return None
    value = float(real)
    return value if math.isfinite(value) else None
