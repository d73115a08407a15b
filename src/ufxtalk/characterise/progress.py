import time


class Progress:
    """On a terminal, one status line rewritten as decks finish. Elsewhere, only the lines
    given to line(), one per finished arc."""

    def __init__(self, stream=None, clock=time.monotonic):
        self.stream = stream
        self.live = bool(stream is not None and getattr(stream, "isatty", lambda: False)())
        self.clock = clock
        self.start = clock()
        self.stage = ""
        self.done = 0
        self.reused = 0
        self.planned = 0

    def elapsed(self):
        seconds = int(self.clock() - self.start)
        return f"{seconds // 60}:{seconds % 60:02d}"

    def begin(self, stage):
        self.stage = stage
        self.done = 0
        self.reused = 0
        self.planned = 0
        self._draw()

    def add_planned(self, count):
        self.planned += count
        self._draw()

    def deck_done(self, reused=False):
        self.done += 1
        self.reused += bool(reused)
        self._draw()

    def line(self, text):
        if self.stream is None:
            return
        self._clear()
        self.stream.write(f"[{self.elapsed()}] {text}\n")
        self.stream.flush()
        self._draw()

    def close(self):
        self._clear()

    def _draw(self):
        if not self.live:
            return
        self.stream.write(f"\r\033[K[{self.elapsed()}] {self.stage}: decks {self.done} of {self.planned}"
                          + (f" ({self.reused} reused)" if self.reused else ""))
        self.stream.flush()

    def _clear(self):
        if self.live:
            self.stream.write("\r\033[K")
            self.stream.flush()
