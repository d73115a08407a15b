import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import splu

from ..errors import NetError

EPSILON0 = 8.8541878128     # aF/um
NANOMETRE = 1e-3            # um
SAMPLES = 4001              # per grid interval, for placing graded lines


@dataclass(frozen=True)
class Slab:
    bottom: float
    top: float
    permittivity: float


@dataclass(frozen=True)
class Box:
    name: str
    left: float
    right: float
    bottom: float
    top: float              # equal to bottom for a zero-thickness strip


@dataclass(frozen=True)
class Problem:
    slabs: tuple            # contiguous from the grounded floor up
    boxes: tuple
    margin: float           # open space beside the outermost boxes, um
    top_ground: bool = False

    def doubled(self):
        slabs = self.slabs
        if not self.top_ground:
            last = slabs[-1]
            slabs = slabs[:-1] + (replace(last, top=last.top + (last.top - last.bottom)),)
        return replace(self, slabs=slabs, margin=2.0 * self.margin)

    @property
    def floor(self):
        return self.slabs[0].bottom


@dataclass(frozen=True)
class Grading:
    finest: float = 0.01        # cell size at a conductor edge, um
    growth: float = 0.25        # size grows by this much per um away from the nearest edge
    coarsest: float = 1000.0

    def halved(self, times=1):
        scale = 0.5 ** times
        return Grading(self.finest * scale, self.growth * scale, self.coarsest * scale)


@dataclass(frozen=True)
class Refinement:
    grading: Grading = Grading()
    tolerance: float = 0.005        # largest share any capacitance may move
    halvings: int = 2
    doublings: int = 9
    symmetry: float = 0.001


@dataclass
class Solution:
    names: tuple
    maxwell: np.ndarray         # aF/um, Maxwell capacitance matrix
    nodes: int

    @property
    def ground(self):
        return {name: float(self.maxwell[index].sum()) for index, name in enumerate(self.names)}

    @property
    def coupling(self):
        pairs = {}
        for first in range(len(self.names)):
            for second in range(first + 1, len(self.names)):
                value = -0.5 * (self.maxwell[first, second] + self.maxwell[second, first])
                pairs[frozenset((self.names[first], self.names[second]))] = float(value)
        return pairs


@dataclass
class Converged:
    solution: Solution
    grid_change: float          # share moved by the last halving
    domain_change: float        # share moved by the last doubling
    halvings: int
    doublings: int
    margin: float


# GRID

def snap(value):
    return round(value / NANOMETRE) * NANOMETRE


def _merge(values):
    merged = sorted({round(snap(value), 6) for value in values})
    return np.array(merged)


def _graded(keys, edges, grading, multiplier):
    # Lines between key lines follow a size that grows away from the nearest conductor edge,
    # placed by inverting the integral of 1/size, so mirrored intervals get mirrored lines.
    edges = np.array(sorted(edges)) if edges else np.array([keys[0]])
    lines = [keys[0]]
    for start, end in zip(keys[:-1], keys[1:]):
        samples = np.linspace(start, end, SAMPLES)
        distance = np.min(np.abs(samples[:, None] - edges[None, :]), axis=1)
        size = np.minimum(grading.finest + grading.growth * distance, grading.coarsest)
        density = 1.0 / size
        integral = np.concatenate(([0.0], np.cumsum(0.5 * (density[1:] + density[:-1]) * np.diff(samples))))
        cells = max(1, math.ceil(integral[-1] - 1e-9)) * multiplier
        targets = np.linspace(0.0, integral[-1], cells + 1)[1:-1]
        lines.extend(np.interp(targets, integral, samples))
        lines.append(end)
    return np.array(lines)


def grid(problem, grading, multiplier=1):
    low = min(box.left for box in problem.boxes) - problem.margin
    high = max(box.right for box in problem.boxes) + problem.margin
    x_keys = _merge([low, high] + [value for box in problem.boxes for value in (box.left, box.right)])
    z_keys = _merge([slab.bottom for slab in problem.slabs] + [problem.slabs[-1].top]
                    + [value for box in problem.boxes for value in (box.bottom, box.top)])
    x_edges = _merge([value for box in problem.boxes for value in (box.left, box.right)])
    z_edges = _merge([value for box in problem.boxes for value in (box.bottom, box.top)])
    return (_graded(list(x_keys), list(x_edges), grading, multiplier),
            _graded(list(z_keys), list(z_edges), grading, multiplier))


# CHECKS

def check_problem(problem):
    if not problem.slabs or not problem.boxes:
        raise NetError("cross-section has no dielectric or no conductor")
    for below, above in zip(problem.slabs[:-1], problem.slabs[1:]):
        if abs(below.top - above.bottom) > 1e-9:
            raise NetError(f"dielectric slabs are not contiguous at {below.top} and {above.bottom} um")
    for slab in problem.slabs:
        if not slab.top > slab.bottom or not slab.permittivity > 0.0:
            raise NetError(f"dielectric slab {slab} has no thickness or no permittivity")
    names = [box.name for box in problem.boxes]
    if len(set(names)) != len(names):
        raise NetError(f"cross-section names a conductor twice: {names}")
    top = problem.slabs[-1].top
    for box in problem.boxes:
        if not box.right > box.left or box.top < box.bottom:
            raise NetError(f"conductor {box.name} has no width")
        if box.bottom <= problem.floor or box.top > top or (problem.top_ground and box.top >= top):
            raise NetError(f"conductor {box.name} touches or leaves the domain ({box.bottom} to {box.top} um)")
    for index, first in enumerate(problem.boxes):
        for second in problem.boxes[index + 1:]:
            apart_x = first.right < second.left or second.right < first.left
            apart_z = first.top < second.bottom or second.top < first.bottom
            if not (apart_x or apart_z):
                raise NetError(f"conductors {first.name} and {second.name} overlap in the cross-section")
    if not problem.margin > 0.0:
        raise NetError("cross-section margin must be positive")


# SOLVE

def solve(problem, grading, multiplier=1):
    check_problem(problem)
    xs, zs = grid(problem, grading, multiplier)
    nx, nz = len(xs), len(zs)
    dx, dz = np.diff(xs), np.diff(zs)

    centres = 0.5 * (zs[:-1] + zs[1:])
    permittivity = np.empty(nz - 1)
    for slab in problem.slabs:
        permittivity[(centres >= slab.bottom) & (centres < slab.top)] = slab.permittivity

    # node (i, j) is i * nz + j; each cell's permittivity is its slab's
    index = np.arange(nx * nz).reshape(nx, nz)
    rows, cols, values = [], [], []

    half_weight = np.zeros(nz)
    weight = permittivity * dz
    half_weight[:-1] += 0.5 * weight
    half_weight[1:] += 0.5 * weight
    horizontal = half_weight[None, :] / dx[:, None]
    rows.append(index[:-1, :].ravel())
    cols.append(index[1:, :].ravel())
    values.append(horizontal.ravel())

    side = np.zeros(nx)
    side[:-1] += 0.5 * dx
    side[1:] += 0.5 * dx
    vertical = side[:, None] * (permittivity / dz)[None, :]
    rows.append(index[:, :-1].ravel())
    cols.append(index[:, 1:].ravel())
    values.append(vertical.ravel())

    first = np.concatenate(rows)
    second = np.concatenate(cols)
    conductance = np.concatenate(values)
    size = nx * nz
    off = sparse.coo_matrix((-conductance, (first, second)), shape=(size, size))
    laplacian = (off + off.T).tocsr()
    diagonal = -np.asarray(laplacian.sum(axis=1)).ravel()
    laplacian = laplacian + sparse.diags(diagonal)

    # fixed nodes
    owner = np.full(size, -1)
    ground = np.zeros((nx, nz), dtype=bool)
    ground[:, 0] = True
    if problem.top_ground:
        ground[:, -1] = True
    owner[ground.ravel()] = len(problem.boxes)
    tolerance = 1e-9
    for number, box in enumerate(problem.boxes):
        in_x = (xs >= box.left - tolerance) & (xs <= box.right + tolerance)
        in_z = (zs >= box.bottom - tolerance) & (zs <= box.top + tolerance)
        mask = (in_x[:, None] & in_z[None, :]).ravel()
        if not mask.any():
            raise NetError(f"conductor {box.name} holds no grid node")
        owner[mask] = number

    free = np.flatnonzero(owner < 0)
    fixed = np.flatnonzero(owner >= 0)
    factor = splu(laplacian[free][:, free].tocsc())
    coupling_block = laplacian[free][:, fixed]

    count = len(problem.boxes)
    maxwell = np.zeros((count, count))
    for number in range(count):
        potential = np.zeros(size)
        potential[owner == number] = 1.0
        potential[free] = factor.solve(-(coupling_block @ potential[fixed]))
        charge = laplacian @ potential
        for other in range(count):
            maxwell[other, number] = charge[owner == other].sum()
    return Solution(tuple(box.name for box in problem.boxes), EPSILON0 * maxwell, size)


# REFINEMENT

def change(coarse, fine):
    """Largest share by which any ground or coupling capacitance moved, each against its own
    value or against 1% of its conductor's total, whichever is larger."""
    worst = 0.0
    for row in range(len(fine.names)):
        total = fine.maxwell[row, row]
        floor = 0.01 * total
        pairs = [(coarse.maxwell[row].sum(), fine.maxwell[row].sum())]
        pairs += [(coarse.maxwell[row, column], fine.maxwell[row, column])
                  for column in range(len(fine.names)) if column != row]
        for before, after in pairs:
            worst = max(worst, abs(after - before) / max(abs(after), floor))
    return worst


def _settle(current, step, count, tolerance, what, progress):
    """Take refinement steps until one moves no capacitance by more than the tolerance."""
    for number in range(1, count + 1):
        solution, note = step(number)
        moved = change(current, solution)
        current = solution
        if progress:
            progress(f"{note}: {100 * moved:.3f}% moved")
        if moved <= tolerance:
            return current, moved, number
    raise NetError(f"field solution moved {100 * moved:.2f}% at the last of {count} {what}, "
                   f"above {100 * tolerance:g}%")


def converge(problem, refinement=Refinement(), progress=None):
    grading = refinement.grading
    domains = [problem]

    def wider(number):
        domains.append(domains[-1].doubled())
        return solve(domains[-1], grading), f"domain doubled to a margin of {domains[-1].margin:g} um"

    def finer(number):
        solution = solve(domains[-1], grading, multiplier=2 ** number)
        return solution, f"grid halved {number} times ({solution.nodes} nodes)"

    current = solve(problem, grading)
    current, domain_change, doublings = _settle(current, wider, refinement.doublings, refinement.tolerance,
                                                "domain doublings", progress)
    current, grid_change, halvings = _settle(current, finer, refinement.halvings, refinement.tolerance,
                                             "grid halvings", progress)
    check_symmetry(domains[-1], current, refinement.symmetry)
    return Converged(current, grid_change, domain_change, halvings, doublings, domains[-1].margin)


def mirror(problem):
    """Index of each box's mirror image about x = 0, or None when the cross-section is not
    symmetric."""
    partners = []
    for box in problem.boxes:
        match = [number for number, other in enumerate(problem.boxes)
                 if abs(other.left + box.right) < 1e-9 and abs(other.right + box.left) < 1e-9
                 and abs(other.bottom - box.bottom) < 1e-9 and abs(other.top - box.top) < 1e-9]
        if not match:
            return None
        partners.append(match[0])
    return partners


def check_symmetry(problem, solution, tolerance):
    matrix = solution.maxwell
    count = len(solution.names)
    for first in range(count):
        for second in range(first + 1, count):
            a, b = matrix[first, second], matrix[second, first]
            if abs(a - b) > tolerance * max(abs(a), abs(b), 1e-12):
                raise NetError(f"field solution is not symmetric: C({solution.names[first]}, "
                               f"{solution.names[second]}) {-a:.4g} against {-b:.4g} aF/um")
    partners = mirror(problem)
    if partners is None:
        return
    ground = matrix.sum(axis=1)
    for first in range(count):
        twin = partners[first]
        if abs(ground[first] - ground[twin]) > tolerance * abs(ground[first]):
            raise NetError(f"field solution of a mirrored cross-section differs: ground of "
                           f"{solution.names[first]} {ground[first]:.4g} against {solution.names[twin]} "
                           f"{ground[twin]:.4g} aF/um")
        for second in range(count):
            if second == first:
                continue
            a, b = matrix[first, second], matrix[twin, partners[second]]
            if abs(a - b) > tolerance * max(abs(a), abs(b)):
                raise NetError(f"field solution of a mirrored cross-section differs: coupling "
                               f"{solution.names[first]}-{solution.names[second]} {-a:.4g} against "
                               f"{solution.names[twin]}-{solution.names[partners[second]]} {-b:.4g} aF/um")
