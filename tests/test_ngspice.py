"""Tests of the ngspice runner, most with real ngspice runs, each in its own folder with one thread."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ubet import kit, ngspice
from ubet.devices import idvg, vth

ROOT = Path(__file__).resolve().parent.parent
CORNERS_TOML = ROOT / "config" / "corners.toml"


@pytest.fixture(scope="module")
def real_kit():
    return kit.Kit()


def alter_deck(form, wanted=0.5):
    """A source altered from 0.1 V to wanted by the given alter line, then echoed."""
    return f"""* alter test
vdn dn 0 dc 0.1
r1 dn 0 1k
.control
let vds = vector(2)
let vds[1] = {wanted!r}
let drain = vds[1]
{form}
op
let held = @vdn[dc]
print held
quit
.endc
.end
"""


WRONG_ALTER = "alter vdn dc = $&vds[1]"
RIGHT_ALTER = "alter vdn dc = drain"


# --- R11: a wrong alter form ------------------------------------------------------------------

def test_wrong_alter_fails_the_run_although_ngspice_exits_0(tmp_path, real_kit):
    folder = ngspice.prepare(tmp_path / "run", real_kit.spiceinit_path, {"deck.sp": alter_deck(WRONG_ALTER)})

    # ngspice alone: exit code 0, the error only on stderr, and the old value kept
    plain = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=ngspice.environment(),
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert plain.returncode == 0
    assert re.search(r"^Error:", plain.stderr, re.M)
    assert not ngspice.ERROR_LINE.search(plain.stdout)
    assert ngspice.echoed(plain.stdout, "held") == [0.1]

    with pytest.raises(ngspice.RunError, match=r"deck\.sp: ngspice reported: Error: .*vds"):
        ngspice.execute(folder)


def test_right_alter_passes_with_the_caller_on_another_kit(tmp_path, real_kit, monkeypatch):
    # the kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK: a caller's PDK must not leak in
    monkeypatch.setenv("PDK", "nokit")
    folder = ngspice.prepare(tmp_path / "run", real_kit.spiceinit_path, {"deck.sp": alter_deck(RIGHT_ALTER)})
    stdout = ngspice.execute(folder)
    ngspice.compare_echo(stdout, "held", [0.5], str(folder))
    assert (folder / "stderr.txt").read_text().strip() == ""


# --- environment ------------------------------------------------------------------------------

def test_environment_sets_the_kit_and_one_thread(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    env = ngspice.environment()
    assert env["PDK"] == "ihp-sg13g2"
    assert env["OMP_NUM_THREADS"] == "1"
    assert env["PDK_ROOT"]


def test_prepared_run_evaluates_models_on_one_thread(tmp_path, real_kit):
    """ngspice sets its OpenMP threads from num_threads (two when unset), not from OMP_NUM_THREADS."""
    deck = "* threads\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\necho threads = $num_threads\nquit\n.endc\n.end\n"
    folder = ngspice.prepare(tmp_path / "run", real_kit.spiceinit_path, {"deck.sp": deck})
    assert ngspice.echoed(ngspice.execute(folder), "threads") == [1.0]


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_environment_without_pdk_root_raises(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(ngspice.RunError, match="PDK_ROOT is not set"):
        ngspice.environment()


# --- compare_echo -----------------------------------------------------------------------------

def echoes(*values):
    return "".join(f"held = {value!r}\n" for value in values)


# tolerance is 1e-9 of |wanted|, so farads and seconds are compared as closely as volts
@pytest.mark.parametrize("wanted, allowed", [(0.05, 5e-11), (-0.3, 3e-10), (2.5, 2.5e-9), (-1.2, 1.2e-9),
                                             (2.44e-14, 2.44e-23), (6.031e-10, 6.031e-19)])
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["above", "below"])
def test_compare_echo_tolerance(wanted, allowed, sign):
    planned = [0.1, wanted]
    ngspice.compare_echo(echoes(0.1, wanted + sign * 0.5 * allowed), "held", planned, "here")
    with pytest.raises(ngspice.RunError, match=r"here: ngspice held held"):
        ngspice.compare_echo(echoes(0.1, wanted + sign * 1.5 * allowed), "held", planned, "here")


def test_compare_echo_of_zero_is_exact():
    ngspice.compare_echo(echoes(0.0), "held", [0.0], "here")
    with pytest.raises(ngspice.RunError, match=r"here: ngspice held held = 1e-15, the plan has 0.0"):
        ngspice.compare_echo(echoes(1e-15), "held", [0.0], "here")


@pytest.mark.parametrize("count", [2, 4])
def test_compare_echo_wrong_count_fails(count):
    with pytest.raises(ngspice.RunError, match=f"{count} echoes of held, the plan has 3"):
        ngspice.compare_echo(echoes(*[0.1] * count), "held", [0.1, 0.1, 0.1], "here")


@pytest.mark.parametrize("garbled", ["1.2.3e-01", "nan", "inf"])
def test_compare_echo_garbled_value_fails(garbled):
    with pytest.raises(ngspice.RunError, match=re.escape(repr(garbled))):
        ngspice.compare_echo(f"held = 0.1\nheld = {garbled}\n", "held", [0.1, 0.1], "here")


# --- read_wrdata ------------------------------------------------------------------------------

COLUMNS = ["v-sweep", "i(vm1)"]
HEADER = " v-sweep             i(vm1)             \n"
ROW = "{:.12e}  {:.12e} \n"
GOOD = HEADER + ROW.format(0.0, 1e-12) + ROW.format(0.001, 2e-12) + ROW.format(0.002, 4e-12)


def test_read_wrdata_reads_a_good_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(GOOD)
    data = ngspice.read_wrdata(path, COLUMNS, 3)
    assert list(data) == COLUMNS
    assert data["i(vm1)"].tolist() == [1e-12, 2e-12, 4e-12]


@pytest.mark.parametrize("text", [
    None,
    "",
    GOOD.replace("i(vm1)", "i(vm2)"),
    GOOD.replace(" 2.000000000000e-12 ", " "),
    GOOD.replace("2.000000000000e-12", "2.0000.0000e-12"),
    GOOD.replace("2.000000000000e-12", "nan"),
    HEADER + ROW.format(0.0, 1e-12) + ROW.format(0.001, 2e-12),
], ids=["missing", "empty", "wrong-header", "field-count", "garbled", "nan", "short"])
def test_read_wrdata_refuses(tmp_path, text):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ngspice.RunError, match=re.escape(str(path))):
        ngspice.read_wrdata(path, COLUMNS, 3)


# --- R1: full precision against 6 digits, on the kit's devices -----------------------------------

NMOS = kit.Device("nmos", 5.92e-6, 0.13e-6, 8)
PMOS = kit.Device("pmos", 8.96e-6, 0.13e-6, 8)
TEMPERATURE = 27.0


def significant(values, digits):
    """Values rounded to digits significant digits. ngspice's default print table shows 6 for a
    negative value (-8.10000e-05) and 7 for a positive one (8.100000e-05)."""
    return np.array([float(f"{value:.{digits - 1}e}") for value in values])


def sd_and_sdlm(sweep, current):
    return vth.second_derivative(sweep.vg, current), vth.second_difference_log(sweep.vg, current)


def test_full_precision_keeps_sd_and_sdlm_within_1_mv(tmp_path, real_kit, monkeypatch):
    corner = kit.load_corners(CORNERS_TOML, ["tt"])[0]
    assert corner.temperature == TEMPERATURE
    header = tmp_path / "header.sp"
    header.write_text(corner.header())
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(real_kit.subcircuits["sg13g2_ebufn_2"].text)
    devices = [NMOS, PMOS]

    def run(name):
        return idvg.run(tmp_path / name, name, devices, TEMPERATURE, header, netlist, real_kit.spiceinit_path)

    runner = run("runner")
    monkeypatch.setattr(ngspice, "SIGNIFICANT_DIGITS", 16)
    reference = run("reference")
    digits = re.search(r"^option numdgt=(\d+)$", (tmp_path / "runner" / "deck.sp").read_text(), re.M)
    assert "\noption numdgt=15\n" in (tmp_path / "reference" / "deck.sp").read_text()
    assert int(digits.group(1)) < 15     # two independent runs written at different precision

    index = idvg.VDS_INDEX["0.05"]
    figures, full_error, rounding_shift = [], 0.0, 0.0
    for device in devices:
        sweep = runner[device][index]
        assert sweep.vds == 0.05
        full = sd_and_sdlm(sweep, sweep.current)
        wide = sd_and_sdlm(sweep, reference[device][index].current)
        six = sd_and_sdlm(sweep, significant(sweep.current, 6))
        full_error = max(full_error, *(abs(a - b) for a, b in zip(full, wide)))
        rounding_shift = max(rounding_shift, *(abs(a - b) for a, b in zip(full, six)))
        figures.append(f"{device.label}: SD {1e3 * full[0]:.3f} mV (16 digits {1e3 * wide[0]:.3f}, "
                       f"6 digits {1e3 * six[0]:.3f}), SDLM {1e3 * full[1]:.3f} mV "
                       f"(16 digits {1e3 * wide[1]:.3f}, 6 digits {1e3 * six[1]:.3f})")
    report = "; ".join(figures)

    # (a) the runner's path agrees with a run written at 16 digits
    assert full_error < 1e-3, report
    # (b) the same sweep read at 6 digits moves SD or SDLM by more than 1 mV
    assert rounding_shift > 1e-3, report


# --- run_all ----------------------------------------------------------------------------------

def test_run_all_names_the_failed_job_and_returns_nothing(tmp_path, real_kit):
    def job(name, form):
        def call():
            folder = ngspice.prepare(tmp_path / name, real_kit.spiceinit_path, {"deck.sp": alter_deck(form)})
            stdout = ngspice.execute(folder)
            ngspice.compare_echo(stdout, "held", [0.5], str(folder))
            return name
        return call

    jobs = {"good_a": job("good_a", RIGHT_ALTER), "nokit_bad": job("nokit_bad", WRONG_ALTER),
            "good_b": job("good_b", RIGHT_ALTER)}
    results = None
    with pytest.raises(ngspice.RunError) as caught:
        results = ngspice.run_all(jobs, workers=2, label="alter runs")
    message = str(caught.value)
    assert message.startswith("1 of 3 alter runs failed:")
    assert re.search(r"^  nokit_bad: .*nokit_bad/deck\.sp: ngspice reported: Error", message, re.M)
    assert "good_a" not in message and "good_b" not in message
    assert results is None
    # the good jobs did run; their results were not handed back as a pass
    for name in ("good_a", "good_b"):
        assert (tmp_path / name / "stdout.txt").is_file()


# --- echoed_vectors and compare_vector_echo ------------------------------------------------------

# as ngspice 45 prints an altered pwl source: tab-separated, wrapped, the closing bracket on the last line
PWL_ECHO = ("@vte_b[pwl] = (  0.000000000000e+00\t1.200000000000e+00\t2.116300000000e-09\n"
            "\t1.200000000000e+00\t2.147300000000e-09\t0.000000000000e+00\n"
            "\t1.000000000000e+00\t0.000000000000e+00\t)\n")
PWL = [0.0, 1.2, 2.1163e-09, 1.2, 2.1473e-09, 0.0, 1.0, 0.0]
PWL_LATER = [0.0, 1.2, 2.2163e-09, 1.2, 2.2473e-09, 0.0, 1.0, 0.0]


def vector_echoes(*vectors):
    text = ""
    for vector in vectors:
        text += "@cload[capacitance] = 2.000000000000e-15\n"
        text += PWL_ECHO.replace("2.116300000000e-09", f"{vector[2]:.12e}").replace(
            "2.147300000000e-09", f"{vector[4]:.12e}")
    return text


def test_echoed_vectors_read_a_vector_over_several_lines():
    assert ngspice.echoed_vectors(vector_echoes(PWL, PWL_LATER), "@vte_b[pwl]") == [PWL, PWL_LATER]
    assert ngspice.echoed_vectors(vector_echoes(PWL), "@va[pwl]") == []


def test_compare_vector_echo_passes_the_plan():
    ngspice.compare_vector_echo(vector_echoes(PWL, PWL_LATER), "@vte_b[pwl]", [PWL, PWL_LATER], "here")


@pytest.mark.parametrize("index, value", [(1, 0.6), (3, 0.0), (7, 1.2), (2, 2 * 2.1163e-09)],
                         ids=["start-level", "held-level", "final-level", "edge-time-doubled"])
def test_compare_vector_echo_fails_on_a_changed_element(index, value):
    changed = list(PWL_LATER)
    changed[index] = value
    with pytest.raises(ngspice.RunError, match=r"here: echo 1 of @vte_b\[pwl\] holds"):
        ngspice.compare_vector_echo(vector_echoes(PWL, PWL_LATER), "@vte_b[pwl]", [PWL, changed], "here")


@pytest.mark.parametrize("echoed, planned", [((PWL,), (PWL, PWL_LATER)), ((PWL, PWL_LATER, PWL), (PWL, PWL_LATER))],
                         ids=["missing", "extra"])
def test_compare_vector_echo_fails_on_a_missing_or_extra_echo(echoed, planned):
    with pytest.raises(ngspice.RunError, match=f"here: {len(echoed)} echoes of @vte_b\\[pwl\\], the plan has 2"):
        ngspice.compare_vector_echo(vector_echoes(*echoed), "@vte_b[pwl]", list(planned), "here")


def test_compare_vector_echo_fails_on_a_shorter_vector():
    with pytest.raises(ngspice.RunError, match=r"here: echo 0 of @vte_b\[pwl\] holds"):
        ngspice.compare_vector_echo(vector_echoes(PWL), "@vte_b[pwl]", [PWL + [2.0, 0.0]], "here")


def test_garbled_vector_echo_fails():
    with pytest.raises(ngspice.RunError, match=r"echo of @vte_b\[pwl\]: '1.2.3'"):
        ngspice.echoed_vectors(PWL_ECHO.replace("1.200000000000e+00", "1.2.3", 1), "@vte_b[pwl]")


def test_compare_vector_echo_fails_on_an_edge_moved_by_100_ps():
    with pytest.raises(ngspice.RunError, match=r"here: echo 0 of @vte_b\[pwl\] holds"):
        ngspice.compare_vector_echo(vector_echoes(PWL), "@vte_b[pwl]", [PWL_LATER], "here")


def test_compare_echo_fails_on_a_doubled_capacitance():
    with pytest.raises(ngspice.RunError, match=r"here: ngspice held @cload\[capacitance\] = 2e-15"):
        ngspice.compare_echo(vector_echoes(PWL), "@cload[capacitance]", [4e-15], "here")


# --- read_wrdata of a waveform ----------------------------------------------------------------

WAVE_COLUMNS = ["time", "v(a)", "v(z)"]
WAVE_HEADER = " time                v(a)                v(z)                \n"
WAVE_ROW = " {:.12e}  {:.12e}  {:.12e} \n"


def wave(rows):
    return WAVE_HEADER + "".join(WAVE_ROW.format(k * 1e-12, 0.1 * k, 1.2 - 0.1 * k) for k in range(rows))


@pytest.mark.parametrize("rows", [2, 3, 11])
def test_read_wrdata_without_a_row_count_reads_any_count_of_two_or_more(tmp_path, rows):
    path = tmp_path / "point0.txt"
    path.write_text(wave(rows))
    data = ngspice.read_wrdata(path, WAVE_COLUMNS)
    assert data["time"].tolist() == [k * 1e-12 for k in range(rows)]
    assert data["v(z)"][-1] == pytest.approx(1.2 - 0.1 * (rows - 1), rel=1e-12)


@pytest.mark.parametrize("rows", [0, 1])
def test_read_wrdata_without_a_row_count_fails_on_fewer_than_two(tmp_path, rows):
    path = tmp_path / "point0.txt"
    path.write_text(wave(rows))
    with pytest.raises(ngspice.RunError, match=re.escape(f"{path}: {rows} rows, a waveform needs two or more")):
        ngspice.read_wrdata(path, WAVE_COLUMNS)


# --- ERROR_LINE -------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 2.4489e-08, timestep = 2.5e-24: trouble with node "vvss#branch"',
    "tran simulation(s) aborted",
    "Error: &loads[0]: no such variable.",
])
def test_error_line_matches_an_aborted_transient(line):
    assert ngspice.ERROR_LINE.search(line)


@pytest.mark.parametrize("line", [
    "Transient iterations = 655", "No. of Data Rows : 122", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
    "@cload[capacitance] = 2.000000000000e-15", "ngspice-45 done",
])
def test_error_line_leaves_ordinary_lines(line):
    assert not ngspice.ERROR_LINE.search(line)
