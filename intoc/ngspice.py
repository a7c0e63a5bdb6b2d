"""ngspice runs: one thread a run, one folder a run, and one process a session."""

import os
import re
import shutil
import subprocess
import threading
from pathlib import Path


def pdk_root():
    """The kit root from the environment, read at each call, because tests point PDK_ROOT elsewhere."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def spinit():
    return pdk_root() / "sky130A" / "libs.tech" / "combined" / "spinit"

# lines that void a run
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|\berror on line\b|no such (vector|variable|parameter)"
    r"|is not available|singular matrix|timestep too small|\bmeas\w*\b.*\bfailed\b"
    r"|out of interval|\bnan\b|simulation\(s\) aborted",
    re.IGNORECASE)
FIGURE = re.compile(r"^([^\s=]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
PROMPT = re.compile(r"^ngspice \d+ -> ")
CARD_ERROR = re.compile(r"\berror on line \d+", re.IGNORECASE)
INTERRUPTED = re.compile(r"simulation interrupted", re.IGNORECASE)
KIT_CARD = re.compile(r"^\.(?:lib|inc|include)\s+(\"[^\"]+\"|\S+)", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def run(deck, folder, kept=False):
    """Run a deck in batch mode in its own folder and return what ngspice printed.
    An error names the folder only where the caller keeps it."""
    output, problem = attempt(deck, folder, kept)
    if problem:
        raise NgspiceError(problem)
    return output


def attempt(deck, folder, kept=False):
    """Run a deck; return what ngspice printed and the first sign of failure, or None."""
    folder = prepare(deck, folder)
    result = subprocess.run([_executable(), "-b", "deck.spice"], cwd=folder, env=_environment(folder),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)

    shown = folder if kept else None
    problem = failure(output, shown)
    if problem:
        return output, problem
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        return output, f"{_speaker(shown)} exited with {result.returncode}: {tail}"
    return output, None


def failure(output, folder=None):
    """The first line that voids a run, with the card and the reason that ngspice gives below it.
    The folder is named where one is given."""
    lines = [line for line in output.splitlines() if not PROMPT.match(line)]
    for index, line in enumerate(lines):
        if not FAILURE.search(line):
            continue
        message = f"{_speaker(folder)}: {line.strip()}"
        if CARD_ERROR.search(line):
            card, reason = _card_and_reason(lines[index + 1:index + 4])
            if reason:
                message += f" {reason}"
            if card:
                message += f" (at {card})"
        return message
    return None


def _card_and_reason(lines):
    """The card that ngspice quotes indented under an error line, and the reason on the line after it,
    which some messages indent as well."""
    card = None
    for line in lines:
        text = line.strip()
        if not text or INTERRUPTED.search(text):
            break
        if card is None and line[0].isspace():
            card = text.split()[0]
            continue
        return card, text
    return card, None


def _speaker(folder):
    return f"ngspice in {folder}" if folder is not None else "ngspice"


def figures(output, echoed=False):
    """Every `name = value` line that ngspice printed, by name. With echoed, only the lines that a
    control block's echo wrote, one space either side of the =, and not meas's own padded ones."""
    values = {}
    for line in output.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match and (not echoed or line == f"{match.group(1)} = {match.group(2)}"):
            values[match.group(1)] = float(match.group(2))
    return values


def control(*commands):
    """A control block that runs the given commands on one thread."""
    return "\n".join([".control", "set num_threads=1", *commands, ".endc", ".end", ""])


class Session:
    """One ngspice process in pipe mode, which loads the deck once and takes commands a step at a time.

    Each step ends with an echoed marker, and the step's output is what ngspice printed up to it,
    less the prompts that echo each command.
    A writer thread feeds the commands, so that a long step cannot block on a full pipe.
    """

    def __init__(self, deck, folder, kept=False):
        self.folder = prepare(deck, folder)
        self.shown = self.folder if kept else None
        self.transcript = []
        self.steps = 0
        self.process = subprocess.Popen([_executable(), "-p", "deck.spice"], cwd=self.folder,
                                        env=_environment(self.folder),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.prefix = ["set num_threads=1"]

    def attempt(self, *commands):
        """Run commands; return what ngspice printed and the first sign of failure, or None."""
        self.steps += 1
        marker = f"intoc_step_{self.steps}_done"
        text = "\n".join([*self.prefix, *commands, f"echo {marker}", ""])
        self.prefix = []

        def write():
            try:
                self.process.stdin.write(text)
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError):
                pass

        writer = threading.Thread(target=write, daemon=True)
        writer.start()
        lines = []
        ended = False
        for line in self.process.stdout:
            if line.strip() == marker:
                ended = True
                break
            lines.append(line)
        writer.join()
        self.transcript.append("".join(lines))
        output = "".join(line for line in lines if not PROMPT.match(line))
        problem = failure(output, self.shown)
        if not ended:
            self._save()
            tail = " | ".join(output.strip().splitlines()[-3:])
            problem = problem or f"{_speaker(self.shown)} stopped before the step ended: {tail}"
        return output, problem

    def run(self, *commands):
        """Run commands and return what ngspice printed; a sign of failure raises."""
        output, problem = self.attempt(*commands)
        if problem:
            raise NgspiceError(problem)
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            rest = self.process.stdout.read()
            self.transcript.append(rest)
        self.process.wait()
        self.process.stdout.close()
        self._save()

    def _save(self):
        (self.folder / "ngspice.out").write_text("".join(self.transcript))

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def _executable():
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError("ngspice is not on PATH")
    return executable


def prepare(deck, folder):
    """A run folder with the deck and the kit's spinit."""
    check_kit(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if spinit().is_file():
        shutil.copy(spinit(), folder / ".spiceinit")
    (folder / "deck.spice").write_text(deck)
    return folder


def check_kit(deck):
    """A deck that loads the kit needs its library files and its spinit readable, before ngspice runs.

    Without the spinit ngspice reads the kit outside its compatibility mode and stops deep inside
    a kit file, on a line that says nothing about the cause.
    """
    root = pdk_root().resolve()
    kit = False
    for line in deck.splitlines():
        match = KIT_CARD.match(line.strip())
        if not match:
            continue
        path = Path(os.path.expandvars(match.group(1).strip('"')))
        if not path.resolve().is_relative_to(root):
            continue
        kit = True
        if not _readable(path):
            raise NgspiceError(f"the kit library {path} is missing or unreadable (PDK_ROOT {pdk_root()})")
    if kit and not _readable(spinit()):
        raise NgspiceError(f"the kit's spinit {spinit()} is missing or unreadable, and ngspice needs it "
                           f"to read the kit's libraries (PDK_ROOT {pdk_root()})")


def _readable(path):
    return Path(path).is_file() and os.access(path, os.R_OK)


def _environment(folder):
    """ngspice writes its command history to $HOME, so HOME is the run folder."""
    return dict(os.environ, HOME=str(Path(folder).resolve()))
