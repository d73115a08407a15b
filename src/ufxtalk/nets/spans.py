from dataclasses import dataclass

from .record import MARGIN
from .section import CrossSection, Wire


@dataclass(frozen=True)
class Span:
    start: float                # um from the victim's driver end
    end: float
    section: CrossSection
    aggressors: tuple           # names, in the order of the section's wires

    @property
    def length(self):
        return self.end - self.start


def wire_of(line, centre=None):
    return Wire(line.name, line.layer, line.width, line.centre if centre is None else centre)


def cut_points(values):
    """Sorted positions with those closer than MARGIN taken as one."""
    points = []
    for value in sorted(values):
        if not points or value - points[-1] > MARGIN:
            points.append(value)
    return points


def cut_spans(record):
    victim = record.victim
    points = cut_points([0.0, victim.length] + [end for aggressor in record.aggressors for end in aggressor.span])
    # A span end just short of the victim's end is merged into it, and the victim keeps its length.
    points[-1] = victim.length

    pieces = []
    for start, end in zip(points, points[1:]):
        present = tuple(sorted((aggressor for aggressor in record.aggressors
                                if aggressor.span[0] <= start + MARGIN and aggressor.span[1] >= end - MARGIN),
                               key=lambda aggressor: (aggressor.centre, aggressor.name)))
        pieces.append((start, end, present))

    spans = []
    for start, end, present in pieces:
        section = CrossSection((wire_of(victim),) + tuple(wire_of(aggressor) for aggressor in present), record.below)
        spans.append(Span(start, end, section, tuple(aggressor.name for aggressor in present)))
    return spans
