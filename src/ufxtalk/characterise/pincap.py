from itertools import product
from typing import NamedTuple

from ..errors import CharacterisationError, SimulationError
from .runner import Run, deck_template, render
from .windows import edge_window, run_windows

EDGE = deck_template("pincap_edge.sp")
SETTLED_VOLTS = 1e-3
MEASURES = ("charge_rise", "charge_fall", "settled_rise", "settled_fall")


class PinCapacitance(NamedTuple):
    rise: float         # library capacitance unit
    fall: float


def _charges(runner, fields, pin, values, load, label, folder):
    spec = fields.spec
    swing = fields.swing(pin)
    slew = spec.slews[len(spec.slews) // 2]
    ramp = fields.ramp(slew)

    def build(points, factor, attempt):
        window = edge_window(ramp, fields.load(load or 0.0), factor)
        analyses = [render(EDGE, **window, output=spec.output, v_start=start, v_end=end, in_edge=edge)
                    for edge, start, end in (("rise", 0.0, swing), ("fall", swing, 0.0))]
        title = f"{label} slew {slew:.10g}" + (f" load {load:.10g}" if load is not None else "")
        deck = fields.bench(title=title, pin=pin, side=values,
                            load=fields.load(load) if load is not None else None, analyses="\n".join(analyses))
        run_folder = folder + (f"_r{attempt}" if attempt else "")
        return [(Run(family="pincap", point=f"{label} slew {slew:g}", deck=deck, folder=run_folder,
                     transients=2), {pin: {name: name for name in MEASURES}})]

    return run_windows(runner, build, [pin], lambda point: f"pin {point}")[pin], swing


def pin_capacitance(runner, fields, pin, side):
    """Charge over swing of an input pin under a side state, with the output loaded at the
    middle of the index. An edge that moves the output must leave it at its rail."""
    spec = fields.spec
    load = spec.loads[len(spec.loads) // 2]
    when = side.when() or "1"
    values, swing = _charges(runner, fields, pin, side.values, load,
                             f"pin capacitance {spec.name} {pin} when {when}", f"pincap/{spec.name}/{pin}")
    vdd = fields.corner.vdd
    for output_edge, input_edge in side.edges:
        rail = vdd if output_edge == "rise" else 0.0
        if abs(values[f"settled_{input_edge}"] - rail) > SETTLED_VOLTS:
            raise SimulationError(f"deck pincap at {spec.name}/{pin}: output not within "
                                  f"{SETTLED_VOLTS * 1e3:g} mV of its rail at the end of the {input_edge} edge")
    return capacitance_from_charge(values["charge_rise"], values["charge_fall"], swing,
                                   fields.header.capacitance_scale, f"{spec.name}/{pin}")


def off_state(spec):
    """Input values that turn a three-state output off, with as many inputs low as can be."""
    if spec.three_state is None:
        raise CharacterisationError(f"{spec.name}/{spec.output} is not a three-state output")
    names = sorted(spec.three_state.variables())
    others = sorted(set(spec.swings) - set(names))
    for bits in sorted(product((False, True), repeat=len(names)), key=sum):
        if spec.three_state._evaluate(dict(zip(names, bits))):
            return tuple(sorted(list(zip(names, bits)) + [(name, False) for name in others]))
    raise CharacterisationError(f"{spec.name}/{spec.output}: three_state is never true, so the output is never off")


def output_capacitance(runner, fields):
    """Charge over swing of a three-state output with its driver off."""
    spec = fields.spec
    values = off_state(spec)
    when = "&".join(name if level else f"!{name}" for name, level in values)
    measured, swing = _charges(runner, fields, spec.output, values, None,
                               f"output capacitance {spec.name} {spec.output} when {when}",
                               f"pincap/{spec.name}/{spec.output}_off")
    return capacitance_from_charge(measured["charge_rise"], measured["charge_fall"], swing,
                                   fields.header.capacitance_scale, f"{spec.name}/{spec.output} (off)")


def capacitance_from_charge(charge_rise, charge_fall, vdd, scale, where):
    # The source delivers charge on the rising edge, so i(vin) integrates negative there.
    rise = -charge_rise / vdd / scale
    fall = charge_fall / vdd / scale
    if not (rise > 0 and fall > 0):
        raise SimulationError(f"pin capacitance of {where}: charge has the wrong sign "
                              f"(rise {charge_rise:.4g} C, fall {charge_fall:.4g} C)")
    return PinCapacitance(rise, fall)
