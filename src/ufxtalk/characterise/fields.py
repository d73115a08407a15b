from string import Template

from ..errors import CharacterisationError
from .runner import deck_template, render

BENCH = deck_template("bench.sp")

# Three-state decks. The enable deck holds the output at the opposite rail through a switch
# that closes early in the transient and opens before the edge, so that the enabled output
# starts where signoff starts it. The operating point has the output floating and the hold
# lasts 2 ns, as in signoff's own enable runs, because a stack node between two off
# transistors keeps the level it had with the output floating and leaks away slowly, which
# moves the enable delay with the length of the hold (doc/results.md gives the case). The
# disable deck pulls the output towards the opposite rail and times a change of a tenth of
# vdd from the level it had before the edge. The pull is weak enough to leave the enabled
# output beyond the slew thresholds at every corner (75% of vdd at ss with 10 kohm, which the
# transition cannot start from), and the window runs three of its time constants.
HOLD_CLOSES = 10e-12
HOLD_LENGTH = 2e-9
HOLD_OPENS_BEFORE = 100e-12
HOLD_SWITCHING = 1e-12
PULL_OHMS = 50e3
PULL_TAUS = 3
DISABLE_CHANGE = 0.1

HOLD = Template("""* OUTPUT HOLD
vhold zhold 0 0
vhctl hctl 0 pwl(0 0 1 0)
shold ${output} zhold hctl 0 ufx_hold
.model ufx_hold sw vt=0.5 vh=0.2 ron=1 roff=1e12
""")

PULL = Template("""* OUTPUT PULL
vpull zpull 0 0
rpull ${output} zpull ${pull_ohms}
""")
FIXTURES = {"hold": HOLD, "pull": PULL}


def _node(port):
    return {"VDD": "vdd", "VSS": "vss"}.get(port, port)


class DeckFields:
    """Fields shared by every deck of one cell at one corner."""

    def __init__(self, kit, corner, header, spec, netlist=None):
        if header.slew_span_rise != header.slew_span_fall:
            raise CharacterisationError(f"{header.library}: rise and fall slew thresholds span differently")
        self.corner = corner
        self.header = header
        self.spec = spec
        models = [f".lib cornerMOSlv.lib {corner.mos}"]
        supplies = [f"vdd vdd 0 {corner.vdd:.10g}", "vss vss 0 0"]
        if spec.library == "io":
            if netlist is None:
                raise CharacterisationError(f"{spec.name}: the IO decks need the generated netlist")
            models += [f".lib cornerMOShv.lib {corner.mos}", f".lib cornerRES.lib {corner.res}"]
            supplies += [f"viovdd iovdd 0 {corner.iovdd:.10g}", "viovss iovss 0 0"]
        else:
            netlist = netlist or kit.stdcell_spice
        self.common = {
            "cell": spec.name, "models": "\n".join(models), "netlist": netlist, "temp": corner.temp,
            "supplies": "\n".join(supplies), "output": spec.output,
            "ports": " ".join(_node(port) for port in spec.ports),
        }

    def bench(self, *, title, pin, side, load, analyses, fixture=None):
        load_line = f"cload {self.spec.output} 0 {load}" if load is not None else ""
        fixture = (FIXTURES[fixture].substitute(output=self.spec.output, pull_ohms=f"{PULL_OHMS:.10g}") + "\n"
                   if fixture else "")
        return render(BENCH, **self.common, title=title, pin=pin, side_sources=self.side(side),
                      load_line=load_line, fixture=fixture, analyses=analyses)

    def swing(self, pin):
        supply = self.spec.swings.get(pin, "vdd")
        if supply == "iovdd":
            return self.corner.iovdd
        if supply == "vdd":
            return self.corner.vdd
        raise CharacterisationError(f"{self.spec.name}/{pin}: supply {supply} is neither vdd nor iovdd")

    def ramp(self, slew):
        # 0-100 % time of the straight ramp whose threshold-to-threshold time is the table slew
        return slew * self.header.time_scale * self.header.slew_derate / self.header.slew_span_rise

    def load(self, load):
        return load * self.header.capacitance_scale

    def side(self, side):
        values = side.values if hasattr(side, "values") else side
        lines = [f"v_{name} {name} 0 {self.swing(name) if level else 0:.10g}" for name, level in values]
        return "\n".join(lines)

    def edge(self, pin, input_edge, output_edge):
        """Deck fields of one input edge and the output edge it makes."""
        vdd = self.corner.vdd
        swing = self.swing(pin)
        header = self.header
        if output_edge == "rise":
            out = {"vout": vdd * header.output_threshold_rise / 100, "out_edge": "rise",
                   "slew_from": vdd * header.slew_lower_rise / 100, "slew_to": vdd * header.slew_upper_rise / 100,
                   "v_hold": 0.0, "v_pull": vdd, "change": DISABLE_CHANGE * vdd}
        elif output_edge == "fall":
            out = {"vout": vdd * header.output_threshold_fall / 100, "out_edge": "fall",
                   "slew_from": vdd * header.slew_upper_fall / 100, "slew_to": vdd * header.slew_lower_fall / 100,
                   "v_hold": vdd, "v_pull": 0.0, "change": -DISABLE_CHANGE * vdd}
        else:
            raise CharacterisationError(f"output edge {output_edge!r} is neither rise nor fall")
        if input_edge == "rise":
            into = {"v_start": 0.0, "v_end": swing, "vin": swing * header.input_threshold_rise / 100,
                    "in_edge": "rise"}
        elif input_edge == "fall":
            into = {"v_start": swing, "v_end": 0.0, "vin": swing * header.input_threshold_fall / 100,
                    "in_edge": "fall"}
        else:
            raise CharacterisationError(f"input edge {input_edge!r} is neither rise nor fall")
        return {**into, **out}

    def edges(self, pin, side):
        """Deck fields of every edge of a side state, keyed by output edge."""
        return {output_edge: self.edge(pin, input_edge, output_edge) for output_edge, input_edge in side.edges}

