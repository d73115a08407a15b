import numpy as np

t = np.arange(-400.0, 1000.0, 0.01)          # ps
SLOPE = 1.0                                   # mV/ps, victim relative to its 50% level
DEPTH = 100.0                                 # mV per aggressor
HALF = 100.0                                  # ps either side of the peak


def wave(peaks):
    v = SLOPE * t
    for p in peaks:
        v = v - DEPTH * np.clip(1.0 - np.abs(t - p) / HALF, 0.0, None)
    return v


def last_crossing(v):
    up = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    i = up[-1]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def best(coord, others, grid):
    delays = []
    for p in grid:
        peaks = list(others)
        peaks.insert(coord, p)
        delays.append(last_crossing(wave(peaks)))
    k = int(np.argmax(delays))
    return grid[k], delays[k]


# joint sweep, all peaks together
joint = [(p, last_crossing(wave([p, p, p]))) for p in np.arange(250.0, 310.0, 0.1)]
p_joint, d_joint = max(joint, key=lambda x: x[1])
print(f"joint sweep: peaks at {p_joint:.0f} ps, last crossing {d_joint:.1f} ps")

# coordinate ascent, each coordinate at its exact optimum (1 ps grid, wide span)
dense = np.arange(-200.0, 600.0, 1.0)
at = [0.0, 0.0, 0.0]
for stage in (1, 2, 3):
    found = [best(k, [at[j] for j in range(3) if j != k], dense) for k in range(3)]
    delay = max(d for _, d in found)
    at = [p for p, _ in found]
    print(f"stage {stage} (dense): best peaks {[round(float(p)) for p in at]}, best delay {delay:.1f} ps")
print(f"dense ascent short by {100 * (1 - delay / d_joint):.1f}%")

# coordinate ascent as planned, 64 coarse points then two 16-point fine grids of one coarse step either side
coarse = np.linspace(-200.0, 400.0, 64)
step = coarse[1] - coarse[0]
at = [0.0, 0.0, 0.0]
found = [best(k, [0.0, 0.0], coarse) for k in range(3)]
at = [p for p, _ in found]
delay = max(d for _, d in found)
print(f"stage 1 (64 points, step {step:.2f} ps): peaks {[round(float(p), 1) for p in at]}, delay {delay:.1f} ps")
for stage in (2, 3):
    found = []
    for k in range(3):
        fine = np.linspace(at[k] - step, at[k] + step, 16)
        found.append(best(k, [at[j] for j in range(3) if j != k], fine))
    at = [p for p, _ in found]
    delay = max(d for _, d in found)
    print(f"stage {stage} (16 points): peaks {[round(float(p), 1) for p in at]}, delay {delay:.1f} ps")
print(f"gridded ascent short by {100 * (1 - delay / d_joint):.1f}%")
