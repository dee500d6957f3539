"""ngspice runs and raw file reading"""

import re
from pathlib import Path

import numpy as np
import pytest

from arona.spice import SimulationError, printed, read_raw, run, vector

CASES = Path(__file__).resolve().parent / "cases"
DECKS = ("series_two_port", "divider_dc")


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """Raw files made afresh from the decks in tests/cases, one folder for the module."""
    folder = tmp_path_factory.mktemp("raw")
    for deck in DECKS:
        print(f"running {deck}.sp in {folder}")
        run((CASES / f"{deck}.sp").read_text(), folder, deck)
    return {deck: folder / f"{deck}.raw" for deck in DECKS}


def lines_of(path):
    return path.read_text().splitlines(keepends=True)


def write_copy(folder, name, lines):
    path = folder / name
    path.write_text("".join(lines))
    print(f"wrote {path}")
    return path


def first_line(lines, pattern):
    return next(index for index, line in enumerate(lines) if re.search(pattern, line))


# ngspice output

def test_complex_raw_holds_both_plots(made):
    plots = read_raw(made["series_two_port"])
    assert [plot["name"] for plot in plots] == ["AC Analysis", "AC Analysis"]
    assert plots[0]["title"].lower() == "series resistor two-port driven from each port in turn"

    for plot, near, far in ((plots[0], "v(p1)", "v(p2)"), (plots[1], "v(p2)", "v(p1)")):
        frequency = vector(plot, "frequency")
        np.testing.assert_allclose(frequency.real, [1e6, 1e7, 1e8], rtol=1e-12)
        np.testing.assert_allclose(vector(plot, near), 2 / 3, atol=1e-12)
        np.testing.assert_allclose(vector(plot, far), 1 / 3, atol=1e-12)


def test_real_raw_reads_floats(made):
    plot, = read_raw(made["divider_dc"])
    sweep = vector(plot, "v(v-sweep)")
    assert sweep.dtype == float
    np.testing.assert_allclose(sweep, [0, 0.25, 0.5, 0.75, 1.0], atol=1e-15)
    np.testing.assert_allclose(vector(plot, "v(out)"), 0.75 * sweep, atol=1e-15)
    np.testing.assert_allclose(vector(plot, "i(v1)"), -sweep / 4e3, rtol=1e-12, atol=1e-18)


def test_vector_ignores_case_and_names_missing(made):
    plot, = read_raw(made["divider_dc"])
    assert vector(plot, "V(OUT)") is vector(plot, "v(out)")
    with pytest.raises(SimulationError, match=r"no vector v\(in\)"):
        vector(plot, "v(in)")


# missing, empty and damaged files

def test_missing_file_raises(tmp_path):
    with pytest.raises(SimulationError, match="no raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    with pytest.raises(SimulationError, match="empty raw file"):
        read_raw(write_copy(tmp_path, "empty.raw", ["\n", "\n"]))


def cut_between_points(lines):
    return lines[:first_line(lines, r"^ 2\t")]


def cut_inside_value(lines):
    index = first_line(lines, r"^ 1\t") + 1
    return lines[:index] + [lines[index][:5]]


def value_not_number(lines):
    index = first_line(lines, r"^ 1\t") + 1
    return lines[:index] + ["\t6.6666x-01,0.000000000000000e+00\n"] + lines[index + 1:]


def value_without_imaginary(lines):
    index = first_line(lines, r"^ 1\t") + 1
    return lines[:index] + ["\t6.666666666666667e-01\n"] + lines[index + 1:]


def header_without_points(lines):
    return [line for line in lines if not line.startswith("No. Points:")]


def header_without_colon(lines):
    index = first_line(lines, r"^Flags:")
    return lines[:index] + ["Flags complex\n"] + lines[index + 1:]


def point_count_not_number(lines):
    index = first_line(lines, r"^No. Points:")
    return lines[:index] + ["No. Points: three\n"] + lines[index + 1:]


def point_out_of_order(lines):
    index = first_line(lines, r"^ 1\t")
    return lines[:index] + [lines[index].replace(" 1\t", " 2\t", 1)] + lines[index + 1:]


def more_points_declared(lines):
    index = first_line(lines, r"^No. Points:")
    return lines[:index] + ["No. Points: 4\n"] + lines[index + 1:]


def more_variables_declared(lines):
    index = first_line(lines, r"^No. Variables:")
    return lines[:index] + ["No. Variables: 4\n"] + lines[index + 1:]


DAMAGE = {
    "cut between points": (cut_between_points, r"truncated at point 2 of 3"),
    "cut inside a value": (cut_inside_value, r"not a number: '\t?6\.66'|truncated"),
    "value not a number": (value_not_number, r"not a number: '6\.6666x-01"),
    "value without imaginary part": (value_without_imaginary, r"not a number"),
    "header without No. Points": (header_without_points, r"header has no 'No\. Points'"),
    "header line without colon": (header_without_colon, r"garbled header line 'Flags complex'"),
    "point count not a number": (point_count_not_number, r"garbled variable or point count"),
    "point index out of order": (point_out_of_order, r"expected point 1, read ' 2"),
    "more points declared than written": (more_points_declared, r"expected point 3"),
    "more variables declared than listed": (more_variables_declared, r"garbled variable line"),
}


@pytest.mark.parametrize("damage", list(DAMAGE))
def test_damaged_raw_raises(tmp_path, damage, made):
    edit, message = DAMAGE[damage]
    path = write_copy(tmp_path, "damaged.raw", edit(lines_of(made["series_two_port"])))
    with pytest.raises(SimulationError, match=message) as caught:
        read_raw(path)
    print(f"{damage}: {caught.value}")


def test_fewer_points_than_header_in_last_plot_raises(tmp_path, made):
    lines = lines_of(made["divider_dc"])
    index = first_line(lines, r"^No. Points:")
    path = write_copy(tmp_path, "short.raw", lines[:index] + ["No. Points: 6\n"] + lines[index + 1:])
    with pytest.raises(SimulationError, match="truncated at point 5 of 6"):
        read_raw(path)


@pytest.mark.parametrize("field, count, named", [
    ("No. Points", 4, r"point|count"),
    ("No. Variables", 2, r"variable|count"),
])
def test_understated_count_is_named(tmp_path, made, field, count, named):
    lines = lines_of(made["divider_dc"])
    index = first_line(lines, rf"^{field}:")
    path = write_copy(tmp_path, "understated.raw", lines[:index] + [f"{field}: {count}\n"] + lines[index + 1:])
    with pytest.raises(SimulationError) as caught:
        read_raw(path)
    print(caught.value)
    assert re.search(rf"(?i){named}", str(caught.value).replace(str(path), ""))


def test_cut_inside_last_value_raises(tmp_path, made):
    text = made["divider_dc"].read_text().rstrip("\n")
    path = tmp_path / "cut_last.raw"
    path.write_text(text[:-20])
    print(f"last line now '{path.read_text().splitlines()[-1]}'")
    with pytest.raises(SimulationError):
        read_raw(path)


# printed values

LOG = """Circuit: arona bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_db = 1.250000e+01
Gain = 3.1e+00
nf = 4.5
nf = 4.75
"""


def test_printed_reads_last_exact_name():
    assert printed(LOG, "gain") == pytest.approx(3.1)
    assert printed(LOG, "GAIN_DB") == pytest.approx(12.5)
    assert printed(LOG, "nf") == pytest.approx(4.75)


def test_printed_raises_when_absent():
    with pytest.raises(SimulationError, match="no value for s21"):
        printed(LOG, "s21")


# ngspice runs

def test_run_returns_log_and_writes_it(tmp_path):
    deck = """Divider operating point
V1 in 0 dc 1
Rtop in out 1k
Rbottom out 0 3k
.control
set num_threads=1
op
print v(out)
.endc
.end
"""
    log = run(deck, tmp_path, "divider_op")
    assert printed(log, "v(out)") == pytest.approx(0.75, abs=1e-9)
    assert (tmp_path / "divider_op.log").read_text() == log


def test_run_raises_on_deck_error(tmp_path):
    deck = """Broken deck
V1 in 0 dc 1
Rtop in out nosuchmodel
.control
set num_threads=1
op
.endc
.end
"""
    with pytest.raises(SimulationError, match=r"broken\.sp: .*(Error|error)") as caught:
        run(deck, tmp_path, "broken")
    print(caught.value)
