import io

from ufxtalk.characterise.progress import Progress


class Terminal(io.StringIO):
    def isatty(self):
        return True


class Clock:
    def __init__(self):
        self.now = 100.0

    def __call__(self):
        return self.now


def test_without_a_terminal_only_the_arc_lines_are_printed():
    stream, clock = io.StringIO(), Clock()
    progress = Progress(stream, clock)
    progress.begin("sg13g2_buf_8 A->X round 0")
    progress.add_planned(3)
    progress.deck_done()
    clock.now += 75
    progress.line("sg13g2_buf_8 A->X: 13 by 10 grid after 4 rounds, 60 decks run, 0 reused")
    progress.close()
    assert stream.getvalue() == "[1:15] sg13g2_buf_8 A->X: 13 by 10 grid after 4 rounds, 60 decks run, 0 reused\n"


def test_terminal_line_counts_decks_of_the_round():
    stream, clock = Terminal(), Clock()
    progress = Progress(stream, clock)
    progress.begin("sg13g2_a21oi_1 B1->Y round 2")
    progress.add_planned(40)
    clock.now += 61
    progress.deck_done(reused=False)
    progress.deck_done(reused=True)
    assert stream.getvalue().rsplit("\r\033[K", 1)[-1] == "[1:01] sg13g2_a21oi_1 B1->Y round 2: decks 2 of 40 (1 reused)"

    progress.begin("sg13g2_a21oi_1 B1->Y round 3")
    assert stream.getvalue().endswith("round 3: decks 0 of 0")
    progress.close()
    assert stream.getvalue().endswith("\r\033[K")


def test_no_stream_prints_nothing():
    progress = Progress()
    progress.begin("stage")
    progress.deck_done()
    progress.line("text")
    progress.close()
