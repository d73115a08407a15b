import math
from dataclasses import dataclass
from typing import NamedTuple

from ..characterise.runner import Run, Runner, deck_template, render
from ..errors import NetError, SimulationError

DECK = deck_template("pi_playback.sp")
FAMILY = "pi_playback"
MEASURES = ("delay_full", "delay_pi", "slew_full", "slew_pi")

# DRIVERS
# Output resistance of the order of sg13g2_buf_8 and sg13g2_a21oi_1 at tt, behind a 50 ps ramp
DRIVER_OHMS = (200.0, 2000.0)
SLEW_PS = 50.0
SLEW_SPAN = 0.8           # 10-90 % of a straight ramp

# BOUND
# A pi passes when its delay and its transition are within 5 % of the full RC, or 0.1 ps where
# that is larger. Below 1 ps of full-RC delay only the 0.1 ps holds, for the transition too.
BOUND_SHARE = 0.05
BOUND_PS = 0.1
SMALL_DELAY_PS = 1.0

# TRANSIENT
# The window runs for a count of time constants of the driver and net (Rd times the total
# capacitance, plus the greatest Elmore delay of a sink) after the ramp, and the step is a
# count of the window.
START_PS = 20.0
TAUS = 6
STEPS = 2000
# Twenty times the median run of the case nets, 0.065 s with ngspice 45 on two jobs
# (doc/probes/issue19/pi_playback.md names the run)
WATCHDOG_SECONDS = 1.3

SECONDS_PER_PS = 1e-12
FARAD_PER_FF = 1e-15
PS_PER_OHM_FF = 1e-3


@dataclass(frozen=True)
class PiPlayback:
    net: str
    driver_ohms: float
    slew_in: float          # ps, 10-90 % of the ramp
    delay_full: float       # ps, driving point 50 % from the ramp's 50 %
    delay_pi: float
    slew_full: float        # ps, driving point 10-90 %
    slew_pi: float

    @property
    def delay_error(self):
        return self.delay_pi - self.delay_full

    @property
    def slew_error(self):
        return self.slew_pi - self.slew_full

    @property
    def delay_share(self):
        return self.delay_error / self.delay_full

    @property
    def slew_share(self):
        return self.slew_error / self.slew_full

    @property
    def small(self):
        return self.delay_full < SMALL_DELAY_PS

    def allowed(self, full):
        if self.small:
            return BOUND_PS
        return max(BOUND_SHARE * abs(full), BOUND_PS)

    @property
    def delay_ratio(self):
        return abs(self.delay_error) / self.allowed(self.delay_full)

    @property
    def slew_ratio(self):
        return abs(self.slew_error) / self.allowed(self.slew_full)

    @property
    def ratio(self):
        """Error over the allowed error, the greater of delay and transition."""
        return max(self.delay_ratio, self.slew_ratio)

    @property
    def passes(self):
        return self.ratio <= 1.0


class Planned(NamedTuple):
    net: str
    driver_ohms: float
    slew_in: float
    run: Run


def worst(playbacks, quantity=None):
    """The playback whose error is greatest against its bound, for delay, slew or either."""
    playbacks = list(playbacks)
    if not playbacks:
        raise NetError("no pi playback to pick the worst of")
    keys = {None: "ratio", "delay": "delay_ratio", "slew": "slew_ratio"}
    if quantity not in keys:
        raise NetError(f"quantity {quantity!r} is neither delay nor slew")
    return max(playbacks, key=lambda playback: getattr(playback, keys[quantity]))


def misses(playbacks):
    return [playback for playback in playbacks if not playback.passes]


def playback_runner(kit, root, jobs=None, fresh=False):
    return Runner(kit, root, jobs=jobs, watchdog={FAMILY: WATCHDOG_SECONDS}, fresh=fresh)


# DECK

def plan(net, reduction, driver_ohms, slew_ps, folder):
    """The deck that plays the pi of reduction back against the grounded net behind one driver."""
    where = f"pi playback of net {net.name}"
    if (reduction.net, reduction.driver) != (net.name, net.driver):
        raise NetError(f"{where}: the reduction given is of net {reduction.net} driven at {reduction.driver}")
    if not (math.isfinite(driver_ohms) and driver_ohms > 0):
        raise NetError(f"{where}: driver resistance {driver_ohms:g} ohm must be above 0")
    if not (math.isfinite(slew_ps) and slew_ps > 0):
        raise NetError(f"{where}: input transition {slew_ps:g} ps must be above 0")
    if not (reduction.r > 0 and reduction.c1 >= 0 and reduction.c2 >= 0):
        raise NetError(f"{where}: pi c1 {reduction.c1:g} fF, r {reduction.r:g} ohm, c2 {reduction.c2:g} fF "
                       "needs r above 0 and no negative capacitance")

    # full RC, the driver pin as node full
    names = {net.driver: "full"}
    lines = []
    for number, (first, second, ohms) in enumerate(net.resistors, 1):
        if not (math.isfinite(ohms) and ohms > 0):
            raise NetError(f"{where}: resistor {first} to {second} of {ohms:g} ohm must be above 0")
        for node in (first, second):
            names.setdefault(node, f"f{len(names)}")
        lines.append(f"rf{number} {names[first]} {names[second]} {ohms:.10g}")
    if not any(net.driver in resistor[:2] for resistor in net.resistors):
        raise NetError(f"{where}: driver node {net.driver} has no resistor")
    for number, (node, femto) in enumerate(net.capacitance.items(), 1):
        if node not in names:
            raise NetError(f"{where}: node {node} has capacitance and no resistor")
        if not (math.isfinite(femto) and femto >= 0):
            raise NetError(f"{where}: node {node} has capacitance {femto:g} fF")
        if femto > 0:
            lines.append(f"cf{number} {names[node]} 0 {femto * FARAD_PER_FF:.10g}")

    # window
    tau = driver_ohms * reduction.total * PS_PER_OHM_FF + max(reduction.elmore.values(), default=0.0)
    ramp = slew_ps / SLEW_SPAN
    tstop = START_PS + ramp + TAUS * tau
    step = tstop / STEPS

    title = f"pi playback {net.name} rd {driver_ohms:g} ohm slew {slew_ps:g} ps"
    deck = render(DECK, title=title, t_start=START_PS * SECONDS_PER_PS, t_end=(START_PS + ramp) * SECONDS_PER_PS,
                  tstop=tstop * SECONDS_PER_PS, tstep=step * SECONDS_PER_PS, tmax=step * SECONDS_PER_PS,
                  driver_ohms=float(driver_ohms), full_rc="\n".join(lines), c1=reduction.c1 * FARAD_PER_FF,
                  r=float(reduction.r), c2=reduction.c2 * FARAD_PER_FF)
    run = Run(family=FAMILY, point=f"net {net.name} rd {driver_ohms:g} ohm", deck=deck, folder=str(folder),
              measures=MEASURES)
    return Planned(net.name, float(driver_ohms), float(slew_ps), run)


# RUNS

def play(runner, planned):
    """Run the planned decks, in parallel on the runner's jobs."""
    planned = list(planned)
    try:
        results = runner.run(item.run for item in planned)
    except SimulationError as error:
        raise NetError(str(error)) from None
    playbacks = []
    for item, result in zip(planned, results):
        values = {name: result.values[name] / SECONDS_PER_PS for name in MEASURES}
        playbacks.append(PiPlayback(item.net, item.driver_ohms, item.slew_in, values["delay_full"],
                                    values["delay_pi"], values["slew_full"], values["slew_pi"]))
    return playbacks


def play_pi(runner, net, reduction, driver_ohms, slew_ps, folder):
    return play(runner, [plan(net, reduction, driver_ohms, slew_ps, folder)])[0]
