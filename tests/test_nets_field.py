import math

import numpy as np
import pytest
from scipy.special import ellipk

from ufxtalk.errors import NetError
from ufxtalk.nets import field
from ufxtalk.nets.field import Box, Grading, Problem, Refinement, Slab, Solution


def stripline(width, spacing, permittivity=1.0):
    """Zero-thickness strip centred between two ground planes, by conformal mapping."""
    modulus = 1.0 / math.cosh(math.pi * width / (2.0 * spacing))
    m = modulus * modulus
    return 4.0 * field.EPSILON0 * permittivity * ellipk(1.0 - m) / ellipk(m)


# EXACT CASES

@pytest.mark.parametrize("width, spacing, permittivity", [(1.0, 2.0, 1.0), (0.2, 1.0, 4.1)])
def test_stripline_matches_conformal_mapping(width, spacing, permittivity):
    strip = Box("strip", -width / 2, width / 2, spacing / 2, spacing / 2)
    problem = Problem((Slab(0.0, spacing, permittivity),), (strip,), 2.0, top_ground=True)
    result = field.converge(problem)
    exact = stripline(width, spacing, permittivity)
    assert result.solution.ground["strip"] == pytest.approx(exact, rel=0.01)


# REFINEMENT LOGIC

def matrix_solution(values):
    return Solution(("a", "b"), np.array(values, dtype=float), 10)


def test_change_is_measured_against_the_own_value_in_both_orders():
    coarse = matrix_solution([[100.0, -50.0], [-50.0, 100.0]])
    fine = matrix_solution([[101.0, -51.0], [-51.0, 101.0]])      # same ground, more coupling
    forward = field.change(coarse, fine)
    backward = field.change(fine, coarse)
    assert forward == pytest.approx(1.0 / 51.0)
    assert backward == pytest.approx(1.0 / 50.0)


def test_change_of_a_tiny_coupling_is_held_to_one_percent_of_the_total():
    coarse = matrix_solution([[100.0, -0.01], [-0.01, 100.0]])
    fine = matrix_solution([[100.01, -0.02], [-0.02, 100.01]])
    assert field.change(coarse, fine) == pytest.approx(0.01 / 1.0001, rel=1e-6)


def stub_solver(monkeypatch, couplings):
    """field.solve returning a two-wire matrix whose coupling follows the given sequence."""
    calls = iter(couplings)

    def solve(problem, grading, multiplier=1):
        coupling = next(calls)
        total = 50.0 + coupling        # ground stays at 50 aF/um
        return matrix_solution([[total, -coupling], [-coupling, total]])

    monkeypatch.setattr(field, "solve", solve)
    monkeypatch.setattr(field, "check_symmetry", lambda *args: None)


def two_wires():
    return Problem((Slab(0.0, 3.0, 4.1),),
                   (Box("a", -0.3, -0.1, 1.0, 1.5), Box("b", 0.1, 0.3, 1.0, 1.5)), 5.0)


def test_refinement_stops_just_inside_the_tolerance(monkeypatch):
    # base, one doubling (inside), one halving moving 0.49%
    stub_solver(monkeypatch, [50.0, 50.0, 50.0 * 1.0049])
    result = field.converge(two_wires(), Refinement(halvings=2, doublings=2))
    assert (result.doublings, result.halvings) == (1, 1)
    assert result.grid_change == pytest.approx(0.0049 / 1.0049)


def test_refinement_halves_again_just_past_the_tolerance(monkeypatch):
    stub_solver(monkeypatch, [50.0, 50.0, 50.0 * 1.0052, 50.0 * 1.0053])
    result = field.converge(two_wires(), Refinement(halvings=2, doublings=2))
    assert result.halvings == 2


def test_refinement_past_its_count_fails(monkeypatch):
    stub_solver(monkeypatch, [50.0, 50.0, 51.0, 52.0])
    with pytest.raises(NetError, match="2 grid halvings"):
        field.converge(two_wires(), Refinement(halvings=2, doublings=2))


def test_domain_past_its_count_fails(monkeypatch):
    stub_solver(monkeypatch, [50.0, 51.0, 52.0])
    with pytest.raises(NetError, match="2 domain doublings"):
        field.converge(two_wires(), Refinement(halvings=2, doublings=2))


def test_coarse_grid_cannot_meet_the_tolerance_in_one_halving():
    coarse = Refinement(grading=Grading(finest=0.1, growth=0.5, coarsest=5.0), halvings=1)
    with pytest.raises(NetError, match="grid halvings"):
        field.converge(two_wires(), coarse)


# SYMMETRY

def test_unequal_cross_terms_fail():
    solution = matrix_solution([[100.0, -50.0], [-50.2, 100.0]])
    with pytest.raises(NetError, match="not symmetric"):
        field.check_symmetry(two_wires(), solution, 0.001)


def test_mirrored_wires_must_match():
    solution = matrix_solution([[100.0, -50.0], [-50.0, 100.2]])
    with pytest.raises(NetError, match="mirrored"):
        field.check_symmetry(two_wires(), solution, 0.001)
    field.check_symmetry(two_wires(), matrix_solution([[100.0, -50.0], [-50.0, 100.05]]), 0.001)


def test_a_shifted_wire_has_no_mirror():
    problem = Problem((Slab(0.0, 3.0, 4.1),),
                      (Box("a", -0.3, -0.1, 1.0, 1.5), Box("b", 0.1, 0.35, 1.0, 1.5)), 5.0)
    assert field.mirror(problem) is None


# GRID

def test_grid_lines_are_rounded_to_a_nanometre_before_merging():
    # two heights that differ by rounding alone must give one grid line
    slabs = (Slab(0.0, 0.4 + 0.4 + 0.04, 4.1), Slab(0.4 + 0.4 + 0.04, 3.0, 4.1))
    box = Box("a", -0.1, 0.1, 0.84, 1.3)
    _, zs = field.grid(Problem(slabs, (box,), 2.0), Grading())
    assert np.min(np.diff(zs)) > 1e-4


def test_mirrored_cross_section_gets_a_mirrored_grid():
    problem = two_wires()
    xs, _ = field.grid(problem, Grading(), 2)
    assert np.allclose(xs, -xs[::-1], atol=1e-9)


# BAD PROBLEMS

@pytest.mark.parametrize("boxes, message", [
    ((Box("a", -0.2, 0.1, 1.0, 1.5), Box("b", 0.0, 0.3, 1.0, 1.5)), "overlap"),
    ((Box("a", -0.2, 0.2, 0.0, 0.5),), "touches"),
    ((Box("a", -0.2, 0.2, 2.0, 3.5),), "leaves"),
    ((Box("a", 0.2, 0.2, 1.0, 1.5),), "no width"),
    ((), "no conductor"),
])
def test_bad_cross_sections_fail(boxes, message):
    problem = Problem((Slab(0.0, 3.0, 4.1),), boxes, 5.0)
    with pytest.raises(NetError, match=message):
        field.solve(problem, Grading())


def test_gapped_dielectric_fails():
    problem = Problem((Slab(0.0, 1.0, 4.1), Slab(1.1, 3.0, 4.1)), (Box("a", -0.1, 0.1, 1.5, 2.0),), 5.0)
    with pytest.raises(NetError, match="contiguous"):
        field.solve(problem, Grading())


@pytest.mark.parametrize("slabs", [
    (Slab(0.0, 3.0, 4.1), Slab(3.0, 3.0, 1.0)),         # flat on top of the stack
    (Slab(0.0, 1.0, 4.1), Slab(1.0, 1.0, 3.9), Slab(1.0, 3.0, 4.1)),
])
def test_a_dielectric_slab_with_no_thickness_fails(slabs):
    problem = Problem(slabs, (Box("a", -0.1, 0.1, 1.5, 2.0),), 5.0)
    with pytest.raises(NetError, match="no thickness"):
        field.solve(problem, Grading())


def test_a_thin_dielectric_slab_is_solved():
    problem = Problem((Slab(0.0, 3.0, 4.1), Slab(3.0, 3.001, 1.0)), (Box("a", -0.1, 0.1, 1.5, 2.0),), 5.0)
    assert field.solve(problem, Grading()).maxwell[0, 0] > 0.0
