import numpy as np

t = np.arange(-400.0, 1000.0, 0.01)          # ps
DEPTH = 200.0                                 # mV
HALF = 100.0                                  # ps


def wave(peak):
    return t - DEPTH * np.clip(1.0 - np.abs(t - peak) / HALF, 0.0, None)


def crossings(v):
    i = np.nonzero(np.sign(v[:-1]) != np.sign(v[1:]))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def rising(v):
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


print("peak at 180 ps, crossings:", [round(float(x), 1) for x in crossings(wave(180.0))])

peaks = np.arange(-200.0, 400.0, 0.5)
first = np.array([rising(wave(p))[0] for p in peaks])
last = np.array([rising(wave(p))[-1] for p in peaks])
print(f"max first rising crossing {first.max():.1f} ps at peak {peaks[first.argmax()]:.1f} ps")
print(f"max last rising crossing {last.max():.1f} ps at peak {peaks[last.argmax()]:.1f} ps")
print(f"first-crossing max delay short by {100 * (1 - first.max() / last.max()):.1f}%")
