import signal
import sys


class Terminated(KeyboardInterrupt):
    pass


def terminate(number, frame):
    raise Terminated


def main():
    # SIGTERM is taken before the command's imports, which take a few tenths of a second,
    # so that a signal while they load ends in one line too.
    signal.signal(signal.SIGTERM, terminate)
    try:
        from .cli import main as run
    except KeyboardInterrupt as stop:
        print("ufxtalk: interrupted while starting, nothing written", file=sys.stderr)
        return 143 if isinstance(stop, Terminated) else 130
    return run()
