from typing import NamedTuple

from ..errors import SimulationError
from ..function import expr as functions
from .runner import Run, deck_template, render
from .windows import edge_window, run_windows

EDGE = deck_template("pincap_edge.sp")
SETTLED_VOLTS = 1e-3
MEASURES = ("charge_rise", "charge_fall", "settled_rise", "settled_fall")


class PinCapacitance(NamedTuple):
    rise: float         # library capacitance unit
    fall: float


def pin_capacitance(runner, fields, pin, state):
    spec = fields.spec
    vdd = fields.corner.vdd
    slew = spec.slews[len(spec.slews) // 2]
    load = spec.loads[len(spec.loads) // 2]
    ramp = fields.ramp(slew)
    low, high = (0.0, vdd) if state.sense == functions.POSITIVE_UNATE else (vdd, 0.0)

    def build(points, factor, attempt):
        window = edge_window(ramp, fields.load(load), factor)
        analyses = [render(EDGE, **window, output=spec.output, v_start=start, v_end=end, in_edge=edge)
                    for edge, start, end in (("rise", 0.0, vdd), ("fall", vdd, 0.0))]
        title = f"pin capacitance {spec.name} {pin} when {state.when() or '-'} slew {slew:.10g} load {load:.10g}"
        deck = fields.bench(title=title, pin=pin, state=state, load=fields.load(load), analyses="\n".join(analyses))
        folder = f"pincap/{spec.name}/{pin}" + (f"_r{attempt}" if attempt else "")
        label = f"{spec.name} {pin} when '{state.when() or '1'}' slew {slew:g} load {load:g}"
        return [(Run(family="pincap", point=label, deck=deck, folder=folder, transients=2),
                 {pin: {name: name for name in MEASURES}})]

    values = run_windows(runner, build, [pin], lambda point: f"pin {point}")[pin]
    if abs(values["settled_rise"] - high) > SETTLED_VOLTS or abs(values["settled_fall"] - low) > SETTLED_VOLTS:
        raise SimulationError(f"deck pincap at {spec.name}/{pin}: output not within "
                              f"{SETTLED_VOLTS * 1e3:g} mV of its rail at the end of an edge")
    return capacitance_from_charge(values["charge_rise"], values["charge_fall"], vdd,
                                   fields.header.capacitance_scale, f"{spec.name}/{pin}")


def capacitance_from_charge(charge_rise, charge_fall, vdd, scale, where):
    # The source delivers charge on the rising edge, so i(vin) integrates negative there.
    rise = -charge_rise / vdd / scale
    fall = charge_fall / vdd / scale
    if not (rise > 0 and fall > 0):
        raise SimulationError(f"pin capacitance of {where}: charge has the wrong sign "
                              f"(rise {charge_rise:.4g} C, fall {charge_fall:.4g} C)")
    return PinCapacitance(rise, fall)
