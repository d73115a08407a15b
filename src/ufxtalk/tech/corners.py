import math

from ..errors import KitError, NetError
from ..kit import corner
from .magic import HIGH, LAYERS, LOW, NOMINAL
from .spec import process_spec

KELVIN = 273.15
MAGIC_STYLES = {"nominal": NOMINAL, "max": HIGH, "min": LOW}    # Corner.rc_style -> Magic style
SPEC_SHEET = {"max": "max", "min": "min"}                       # Corner.rc_style -> spec column


def _corner(name):
    try:
        return corner(name)
    except KitError as error:
        raise NetError(str(error)) from None


def _style(corner_name):
    return MAGIC_STYLES[_corner(corner_name).rc_style]


def _length(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NetError(f"{what} {value!r} is not a positive length")
    return float(value)


# RESISTANCE

def printed_width(layer, drawn):
    drawn = _length(drawn, f"{layer} drawn width")
    delta = process_spec().width_delta(layer)
    printed = drawn + delta
    if printed <= 0:
        raise NetError(f"{layer} drawn width {drawn} um prints as {printed:.4g} um")
    return printed


def temperature_factor(layer, corner_name):
    spec = process_spec()
    kelvin = _corner(corner_name).temp + KELVIN
    return 1.0 + spec.tc1(layer) * (kelvin - spec.reference_temperature)


def sheet_resistance(stack, layer, corner_name):
    style = _corner(corner_name).rc_style
    figures = process_spec().layer(layer).sheet_resistance
    if style == "nominal":
        return stack.conductor(layer).sheet_resistance
    return figures[SPEC_SHEET[style]]


def wire_resistance_per_um(stack, layer, drawn_width, corner_name):
    return (sheet_resistance(stack, layer, corner_name) * temperature_factor(layer, corner_name)
            / printed_width(layer, drawn_width))


def _sense(ratio, corner_name, what):
    style = _style(corner_name)
    if (style == HIGH and ratio < 1.0) or (style == LOW and ratio > 1.0):
        raise NetError(f"Magic's {style} style gives {what} {ratio:.4f} times nominal, on the wrong side of 1")
    return ratio


# The spec gives no via temperature coefficient, so vias keep their process corner only.
def via_resistance(stack, magic, via, corner_name):
    style = _style(corner_name)
    nominal = stack.via(via).resistance
    ratio = magic.via_resistance(style, via) / magic.via_resistance(NOMINAL, via)
    return nominal * _sense(ratio, corner_name, f"{via} resistance")


# CAPACITANCE
# Magic's TopMetal2 sidewall fits of the three styles have unlike offsets and cross at 7.7 um,
# beyond which its high style would couple less than nominal. Each layer therefore takes the
# ratio at its own minimum spacing, where its fits are nearest the wires that couple most.

def coupling_factor(stack, magic, layer_a, layer_b, corner_name):
    style = _style(corner_name)
    for layer in (layer_a, layer_b):
        if layer not in LAYERS:
            raise NetError(f"no Magic plane for layer '{layer}'")
    if layer_a == layer_b:
        spacing = stack.conductor(layer_a).min_spacing
        ratio = magic.coupling(style, layer_a, spacing) / magic.coupling(NOMINAL, layer_a, spacing)
        return _sense(ratio, corner_name, f"{layer_a} coupling at its minimum spacing of {spacing:g} um")
    order = list(LAYERS)
    upper, lower = sorted((layer_a, layer_b), key=order.index, reverse=True)
    ratio = magic.interlayer(style, upper, lower) / magic.interlayer(NOMINAL, upper, lower)
    return _sense(ratio, corner_name, f"{upper} over {lower} coupling")


def ground_factor(magic, layer, drawn_width, below, corner_name):
    style = _style(corner_name)
    width = _length(drawn_width, f"{layer} drawn width")
    ratio = magic.ground(style, layer, width, below) / magic.ground(NOMINAL, layer, width, below)
    return _sense(ratio, corner_name, f"{layer} ground over {below} at {width:g} um")
