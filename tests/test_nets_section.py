import json

import pytest

from ufxtalk.errors import NetError
from ufxtalk.nets import field, section
from ufxtalk.tech.itf import itf_path, read_itf
from ufxtalk.nets.section import CrossSection, Wire, solve_section

LAYERS = {            # drawn minimum width and spacing of the tech LEF
    "Metal1": (0.16, 0.18),
    "Metal2": (0.2, 0.21),
    "Metal3": (0.2, 0.21),
    "Metal4": (0.2, 0.21),
    "Metal5": (0.2, 0.21),
    "TopMetal1": (1.64, 1.64),
    "TopMetal2": (2.0, 2.0),
}


@pytest.fixture(scope="module")
def stack(kit):
    return read_itf(itf_path(kit))


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("sections")


def neighbours(layer, width, spacing, below="substrate", names=("left", "victim", "right")):
    pitch = width + spacing
    left, victim, right = names
    return CrossSection((Wire(victim, layer, width, 0.0), Wire(left, layer, width, -pitch),
                         Wire(right, layer, width, pitch)), below)


# EXACT CASE ON THE STACK

def test_difference_of_two_wide_plates_is_the_layered_parallel_plate(stack):
    # Both plates share one domain and grid, so their edges fringe alike and cancel. They are
    # far wider than the domain is high, so the charge on their top faces stays at the edges.
    wide = section.problem(stack, CrossSection((Wire("plate", "Metal2", 300.0, 0.0),)))
    converged = field.converge(wide)
    narrow = field.Problem(converged_slabs(wide, converged), (shrunk(wide.boxes[0], 100.0),), converged.margin)
    grading_multiplier = 2 ** converged.halvings
    narrow_value = field.solve(narrow, field.Refinement().grading, grading_multiplier).ground["plate"]
    per_area = (converged.solution.ground["plate"] - narrow_value) / 100.0

    metal2 = stack.conductor("Metal2")
    below = [layer for layer in stack.dielectrics if layer.top <= metal2.bottom + 1e-9]
    series = sum(layer.thickness / layer.permittivity for layer in below)
    assert per_area == pytest.approx(field.EPSILON0 / series, rel=0.01)


def converged_slabs(problem, converged):
    doubled = problem
    for _ in range(converged.doublings):
        doubled = doubled.doubled()
    assert doubled.margin == converged.margin
    return doubled.slabs


def shrunk(box, by):
    return field.Box(box.name, box.left + by / 2, box.right - by / 2, box.bottom, box.top)


# EVERY LAYER

@pytest.mark.parametrize("layer", sorted(LAYERS))
def test_every_layer_converges_and_is_symmetric(stack, cache, layer):
    width, spacing = LAYERS[layer]
    result = solve_section(stack, neighbours(layer, width, spacing), cache=cache)
    assert result.grid_change <= 0.005
    assert result.domain_change <= 0.005
    left = result.coupling[frozenset(("victim", "left"))]
    right = result.coupling[frozenset(("victim", "right"))]
    assert abs(left - right) <= 0.001 * left
    assert result.ground["left"] == pytest.approx(result.ground["right"], rel=0.001)


# CROSS-SECTIONS

def test_metal3_and_metal2_aggressors_at_one_offset_differ(stack, cache):
    # R27: at 0.42 um the design review's drawn-width solution gave 43.2 (Metal3) and 78.1 (Metal2) aF/um
    centre = 0.1 + 0.42 + 0.1
    other = solve_section(stack, CrossSection((Wire("victim", "Metal2", 0.2, 0.0),
                                               Wire("aggressor", "Metal3", 0.2, centre))), cache=cache)
    same = solve_section(stack, CrossSection((Wire("victim", "Metal2", 0.2, 0.0),
                                              Wire("aggressor", "Metal2", 0.2, centre))), cache=cache)
    pair = frozenset(("victim", "aggressor"))
    assert other.coupling[pair] < 0.7 * same.coupling[pair]


def test_shielded_second_neighbour_couples_less_than_alone(stack, cache):
    near, far = 0.1 + 0.21 + 0.1, 0.1 + 0.62 + 0.1
    shielded = solve_section(stack, CrossSection((Wire("victim", "Metal2", 0.2, 0.0), Wire("near", "Metal2", 0.2, near),
                                                  Wire("far", "Metal2", 0.2, far))), cache=cache)
    alone = solve_section(stack, CrossSection((Wire("victim", "Metal2", 0.2, 0.0),
                                               Wire("far", "Metal2", 0.2, far))), cache=cache)
    pair = frozenset(("victim", "far"))
    assert shielded.coupling[pair] < 0.4 * alone.coupling[pair]


def test_a_metal1_plane_below_raises_ground_and_keys_the_cache(stack, cache):
    # R31: a lone Metal2 wire gave 71.2 aF/um over substrate and 116.0 over a Metal1 plane (drawn width)
    lone = (Wire("victim", "Metal2", 0.2, 0.0),)
    substrate = solve_section(stack, CrossSection(lone), cache=cache)
    plane = solve_section(stack, CrossSection(lone, "Metal1"), cache=cache)
    assert plane.ground["victim"] > 1.4 * substrate.ground["victim"]
    assert CrossSection(lone).key() != CrossSection(lone, "Metal1").key()


def test_a_wire_in_or_below_the_plane_fails(stack):
    with pytest.raises(NetError, match="below the plane"):
        section.problem(stack, CrossSection((Wire("victim", "Metal1", 0.2, 0.0),), "Metal2"))


def test_a_layer_the_itf_lacks_fails(stack):
    with pytest.raises(NetError, match="Metal9"):
        section.problem(stack, CrossSection((Wire("victim", "Metal9", 0.2, 0.0),)))


# CACHE

def test_cache_returns_the_same_solution(stack, tmp_path):
    cross = neighbours("Metal2", 0.2, 0.21)
    first = solve_section(stack, cross, cache=tmp_path)
    files = list(tmp_path.glob("*.json"))
    assert len(files) == 1
    second = solve_section(stack, cross, cache=tmp_path)
    assert second.coupling == first.coupling and second.ground == first.ground


def test_cache_file_whose_key_is_not_its_name_is_set_aside(stack, tmp_path):
    cross = neighbours("Metal2", 0.2, 0.21)
    first = solve_section(stack, cross, cache=tmp_path)
    path = next(tmp_path.glob("*.json"))
    stored = json.loads(path.read_text())
    stored["key"]["section"]["below"] = "Metal1"
    path.write_text(json.dumps(stored))
    lines = []
    again = solve_section(stack, cross, cache=tmp_path, notice=lines.append)
    assert "its key is not the one its name was made from" in lines[0]
    assert again.coupling == first.coupling


@pytest.fixture(scope="module")
def stored(stack, tmp_path_factory):
    """One solved cross-section: the section, its store file's name and bytes, and the result."""
    folder = tmp_path_factory.mktemp("stored")
    cross = neighbours("Metal2", 0.2, 0.21)
    result = solve_section(stack, cross, cache=folder)
    [path] = folder.glob("*.json")
    return cross, path.name, path.read_bytes(), result


def truncated(data):
    return data[:len(data) // 2]


def without(field_name):
    def change(data):
        stored = json.loads(data)
        del stored[field_name]
        return json.dumps(stored).encode()
    return change


def changed(field_name, value):
    def change(data):
        stored = json.loads(data)
        stored[field_name] = value
        return json.dumps(stored).encode()
    return change


@pytest.mark.parametrize("garble, reason", [
    (truncated, "(char "),
    (lambda data: b"", "Expecting value"),
    (lambda data: b"[1, 2]", "not a JSON object"),
    (lambda data: data.replace(b'"names"', b'"n\xe9mes"'), "can't decode byte 0xe9"),
    (lambda data: data.replace(b'"names"', b'"nemes"'), "no field names"),
    (without("key"), "no field key"),
    (without("maxwell"), "no field maxwell"),
    (changed("maxwell", [[1.0, 2.0], [2.0, 1.0]]), "names or maxwell garbled"),
    (changed("maxwell", "many"), "names or maxwell garbled"),
    (changed("names", ["victim", "left", "other"]), "names or maxwell garbled"),
    (lambda data: changed("names", json.loads(data)["names"][::-1])(data), "names or maxwell garbled"),
    (lambda data: changed("maxwell", [[-abs(value) if row == column else value for column, value in enumerate(line)]
                                      for row, line in enumerate(json.loads(data)["maxwell"])])(data),
     "no capacitance matrix"),
    (lambda data: changed("maxwell", [[abs(value) for value in line]
                                      for line in json.loads(data)["maxwell"]])(data), "no capacitance matrix"),
    (changed("nodes", "9"), "nodes, grid_change or domain_change garbled"),
])
def test_unreadable_store_file_is_set_aside_and_solved_afresh(stack, stored, tmp_path, garble, reason):
    cross, name, whole, first = stored
    path = tmp_path / name
    broken = garble(whole)
    path.write_bytes(broken)

    lines = []
    again = solve_section(stack, cross, cache=tmp_path, notice=lines.append)
    aside = path.with_name(path.name + ".unreadable")
    assert len(lines) == 2 and lines[1].startswith("field solution: ")
    assert lines[0].startswith(f"{path} does not read (") and reason in lines[0]
    assert lines[0].endswith(f"), so it is set aside as {aside.name} and the cross-section is solved afresh")
    assert aside.read_bytes() == broken
    assert json.loads(path.read_text()) == json.loads(whole)
    assert again.ground == first.ground and again.coupling == first.coupling


def test_set_aside_without_notice_goes_to_stderr(stack, stored, tmp_path, capsys):
    cross, name, whole, _ = stored
    path = tmp_path / name
    path.write_bytes(truncated(whole))
    solve_section(stack, cross, cache=tmp_path)
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith(f"{path} does not read (")


def test_store_file_that_cannot_be_set_aside_fails_in_one_line(stack, stored, tmp_path, monkeypatch):
    cross, name, _, _ = stored
    path = tmp_path / name
    path.write_text("{ garbled")

    def refused(source, target):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(section.os, "replace", refused)
    with pytest.raises(NetError) as raised:
        solve_section(stack, cross, cache=tmp_path)
    message = str(raised.value)
    assert message.startswith(f"{path}: cached field solution does not read (")
    assert message.endswith("and cannot be set aside (Permission denied)") and "\n" not in message


def test_store_read_and_fresh_solve_are_told_apart(stack, stored, tmp_path):
    cross, name, whole, _ = stored
    lines = []
    solve_section(stack, cross, cache=tmp_path / "fresh", notice=lines.append)
    (tmp_path / name).write_bytes(whole)
    solve_section(stack, cross, cache=tmp_path, notice=lines.append)
    assert lines == [f"field solution: {cross.describe()}",
                     f"field solution read from {tmp_path}: {cross.describe()}"]


# AGAINST AN INDEPENDENT SOLUTION

def drawn(stack, cross):
    """The problem solved at drawn widths, as the design review's solver took them."""
    problem = section.problem(stack, cross)
    boxes = tuple(field.Box(box.name, field.snap(wire.centre - wire.width / 2), field.snap(wire.centre + wire.width / 2),
                            box.bottom, box.top) for wire, box in zip(cross.wires, problem.boxes))
    return field.converge(field.Problem(problem.slabs, boxes, problem.margin)).solution


@pytest.mark.parametrize("wires, below, figure, reference", [
    ((("victim", "Metal2", 0.0), ("aggressor", "Metal3", 0.62)), "substrate", ("victim", "aggressor"), 43.2),
    ((("victim", "Metal2", 0.0), ("aggressor", "Metal2", 0.62)), "substrate", ("victim", "aggressor"), 78.1),
    ((("victim", "Metal2", 0.0), ("near", "Metal2", 0.41), ("far", "Metal2", 0.82)), "substrate",
     ("victim", "far"), 14.2),
    ((("victim", "Metal2", 0.0),), "Metal1", "victim", 116.0),
])
def test_drawn_width_figures_match_the_design_review_solution(stack, wires, below, figure, reference):
    cross = CrossSection(tuple(Wire(name, layer, 0.2, centre) for name, layer, centre in wires), below)
    solution = drawn(stack, cross)
    value = solution.ground[figure] if isinstance(figure, str) else solution.coupling[frozenset(figure)]
    assert value == pytest.approx(reference, rel=0.01)


# WIDE SPACINGS

@pytest.mark.parametrize("layer, width, spacing", [
    ("TopMetal2", 2.0, 4.0), ("TopMetal1", 1.64, 10.0), ("Metal5", 0.2, 20.0)])
def test_wide_spacings_converge(stack, cache, layer, width, spacing):
    result = solve_section(stack, neighbours(layer, width, spacing), cache=cache)
    assert result.domain_change <= 0.005 and result.grid_change <= 0.005


def test_wide_spacing_settles_to_a_wider_domain(stack):
    # Two more doublings on the converged grid move the victim's figures by less than 0.5%.
    problem = section.problem(stack, neighbours("TopMetal2", 2.0, 10.0))
    converged = field.converge(problem)
    wider = problem
    for _ in range(converged.doublings + 2):
        wider = wider.doubled()
    reference = field.solve(wider, field.Refinement().grading, 2 ** converged.halvings)
    assert converged.solution.ground["victim"] == pytest.approx(reference.ground["victim"], rel=0.005)
    pair = frozenset(("victim", "left"))
    assert converged.solution.coupling[pair] == pytest.approx(reference.coupling[pair], rel=0.005)
