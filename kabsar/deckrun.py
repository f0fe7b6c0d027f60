# ----------------------------------------------------------------------------
# deckrun.py: one ngspice run of a deck, retried once after a stop
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

STOP = "Timestep too small"
MARK = ".retried"


class DeckError(RuntimeError):
    pass


def with_options(text, options):
    """The deck with one more .options line just before its control section."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise DeckError(f"a deck needs exactly one .control line to take '{options}', it has {len(starts)}")
    return "\n".join(lines[:starts[0]] + [options] + lines[starts[0]:]) + "\n"


def run(folder, name, text, fallback, timeout=900):
    """Run name.sp in folder and return ngspice's output.

    A run that stops on a time step too small is run once more with the
    fallback .options line; the first log is kept as name.stopped.log and a
    file name.retried marks the folder, so that benches can count retries.
    Any other failure, or a second stop, raises DeckError."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    output = _once(folder, deck, name, text, timeout)
    if STOP not in output:
        return output
    (folder / f"{name}.log").rename(folder / f"{name}.stopped.log")
    (folder / f"{name}{MARK}").write_text(fallback + "\n")
    output = _once(folder, deck, name, with_options(text, fallback), timeout)
    if STOP in output:
        raise DeckError(f"{deck.name} stopped twice; see {folder / f'{name}.log'}")
    return output


def _once(folder, deck, name, text, timeout):
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DeckError(f"ngspice ran out of time on {deck.name}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 and STOP not in output:
        raise DeckError(f"ngspice exited with {done.returncode} on {deck.name}; see {folder / f'{name}.log'}")
    return output


def retried(folder):
    """Number of decks in folder that were run a second time."""
    return len(list(Path(folder).glob(f"*{MARK}")))
