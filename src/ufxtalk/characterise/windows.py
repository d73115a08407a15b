from ..errors import SimulationError
from .runner import missing_measures

# EDGE TIMING
# Each edge runs from its DC state until the output has had eight time constants of a 5 kohm
# pull-up, the weakest drive in scope. An edge whose measures are missing because the output
# had not arrived is rerun with a longer window, a count-limited number of times. The step
# limit grows with the load so that a 2.4 pF point does not take thousands of steps it does
# not need, and with the ramp, because a slow input makes a slow output.
START = 0.1e-9
SETTLE_FLOOR = 0.5e-9
SETTLE_OHMS = 5e3
SETTLE_TAUS = 8
STEP_FLOOR = 1e-12
STEP_PER_FARAD = 20.0           # 20 ps per pF
STEP_PER_RAMP = 1 / 500
WINDOW_RETRIES = 2
WINDOW_GROWTH = 4.0


def edge_window(ramp, load_farad, factor=1.0, start=START, ohms=None, taus=None):
    ohms = SETTLE_OHMS if ohms is None else ohms
    taus = SETTLE_TAUS if taus is None else taus
    settle = factor * (SETTLE_FLOOR + taus * ohms * load_farad)
    return {
        "t_start": start, "t_end": start + ramp, "tstop": start + ramp + settle,
        "t_check": start + ramp + 0.99 * settle,
        "tstep": STEP_FLOOR, "tmax": STEP_FLOOR + STEP_PER_FARAD * load_farad + STEP_PER_RAMP * ramp,
    }


def run_windows(runner, build, points, where):
    """Run the points, batched by build, rerunning with a longer window any point whose
    measures did not all come back. build(points, factor, attempt) gives
    [(run, {point: {quantity: measure name}})], and the result is {point: {quantity: value}}."""
    results = {}
    pending = list(points)
    factor = 1.0
    for attempt in range(WINDOW_RETRIES + 1):
        batches = build(pending, factor, attempt)
        outcomes = runner.run(run for run, _ in batches)
        short = []
        for (run, wanted), outcome in zip(batches, outcomes):
            for point, names in wanted.items():
                missing = missing_measures(outcome.values, names.values())
                if missing:
                    short.append((point, run, missing))
                else:
                    results[point] = {quantity: outcome.values[name] for quantity, name in names.items()}
        if not short:
            return results
        pending = [point for point, _, _ in short]
        factor *= WINDOW_GROWTH
    point, run, missing = short[0]
    raise SimulationError(f"deck {run.family} at {run.point}, {where(point)}: measure "
                          f"{', '.join(missing)} failed after {WINDOW_RETRIES} longer windows")
