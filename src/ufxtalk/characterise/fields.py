from ..errors import CharacterisationError
from ..function import expr as functions
from .runner import deck_template, render

BENCH = deck_template("bench.sp")


def _node(port):
    return {"VDD": "vdd", "VSS": "vss"}.get(port, port)


class DeckFields:
    """Fields shared by every deck of one cell at one corner."""

    def __init__(self, kit, corner, header, spec):
        if header.slew_span_rise != header.slew_span_fall:
            raise CharacterisationError(f"{header.library}: rise and fall slew thresholds span differently")
        self.corner = corner
        self.header = header
        self.spec = spec
        self.common = {
            "cell": spec.name, "models": f".lib cornerMOSlv.lib {corner.mos}", "netlist": kit.stdcell_spice,
            "temp": corner.temp, "vdd": corner.vdd, "output": spec.output,
            "ports": " ".join(_node(port) for port in spec.ports),
        }

    def bench(self, *, title, pin, state, load, analyses):
        return render(BENCH, **self.common, title=title, pin=pin, side_sources=self.side(state),
                      load=load, analyses=analyses)

    def ramp(self, slew):
        # 0-100 % time of the straight ramp whose threshold-to-threshold time is the table slew
        return slew * self.header.time_scale * self.header.slew_derate / self.header.slew_span_rise

    def load(self, load):
        return load * self.header.capacitance_scale

    def side(self, state):
        lines = [f"v_{name} {name} 0 {self.corner.vdd if level else 0}" for name, level in state.values]
        return "\n".join(lines)

    def edges(self, sense):
        """Deck fields of the rising and the falling input edge, keyed by output edge."""
        vdd = self.corner.vdd
        header = self.header
        rising = {"vout": vdd * header.output_threshold_rise / 100, "out_edge": "rise",
                  "slew_from": vdd * header.slew_lower_rise / 100, "slew_to": vdd * header.slew_upper_rise / 100}
        falling = {"vout": vdd * header.output_threshold_fall / 100, "out_edge": "fall",
                   "slew_from": vdd * header.slew_upper_fall / 100, "slew_to": vdd * header.slew_lower_fall / 100}
        input_rise = {"v_start": 0.0, "v_end": vdd, "vin": vdd * header.input_threshold_rise / 100, "in_edge": "rise"}
        input_fall = {"v_start": vdd, "v_end": 0.0, "vin": vdd * header.input_threshold_fall / 100, "in_edge": "fall"}
        if sense == functions.POSITIVE_UNATE:
            return {"rise": {**input_rise, **rising}, "fall": {**input_fall, **falling}}
        return {"rise": {**input_fall, **rising}, "fall": {**input_rise, **falling}}
