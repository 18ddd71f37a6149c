import math

import pytest

from measure import MeasureError
from model import fit
from model.bench import C_PD, R_PD, fit_parameters, report

KNOWN = {"g_hf": 3e-3, "f_z": 15e6, "f_f": 180e6, "g_dc": 0.2, "c_x": 0.25e-12, "ai": -0.999, "f_c": 2e9,
         "av": 0.998, "vos": 1.5e-3, "iz0": -20e-9, "in_white": 6e-12, "e_n": 60e-9, "in_low": 60e-12,
         "f_low": 15e3}
WEIGHTS = [0.61e-3, 1.25e-3, 2.45e-3, 4.9e-3, 9.9e-3, 19.6e-3]


def sweep(start, stop, per_decade=20):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def loop(f, known=KNOWN):
    return fit.loop_admittance(f, known["g_hf"], known["f_z"], known["f_f"], known["g_dc"])


def conveyor(f, known=KNOWN):
    return known["ai"] / (1 + 1j * f / known["f_c"])


def write(path, names, rows):
    header = []
    for name, value in zip(names, rows[0]):
        header += [name, name] if isinstance(value, complex) else [name]
    lines = [" ".join(f"{word:<15}" for word in header)]
    for row in rows:
        words = []
        for value in row:
            words += [value.real, value.imag] if isinstance(value, complex) else [value]
        lines.append(" ".join(f"{word: .8e}" for word in words))
    path.write_text("\n".join(lines) + "\n")


def offset(code, known=KNOWN, weights=WEIGHTS):
    bits = [code >> bit & 1 for bit in range(6)]
    return known["vos"] + sum(weight * (bit - (index == 5)) for index, (weight, bit) in enumerate(zip(weights, bits)))


def write_runs(folder, known=KNOWN, weights=WEIGHTS, codes=(32, 33, 34, 36, 40, 48, 0)):
    """The transistor runs' files, as the decks write them, for a circuit that is exactly the model."""
    frequency = sweep(1e5, 2e9)
    slow_held = [known["g_hf"] / (1 + 1j * f / known["f_f"]) for f in frequency]
    write(folder / "model_loop_all.txt", ["frequency", "g_all", "conveyed"],
          [(f, loop(f, known), conveyor(f, known)) for f in frequency])
    write(folder / "model_loop_fast.txt", ["frequency", "g_fast"], list(zip(frequency, slow_held)))

    rows = []
    for point, code in enumerate(codes):
        into_x = -offset(code, known, weights) / R_PD
        rows.append((float(point), float(code), offset(code, known, weights),
                     known["iz0"] + known["ai"] * into_x, into_x))
    write(folder / "model_trim.txt", ["point", "trim_code", "offset_v", "z_current", "x_current"], rows)

    write(folder / "model_follow.txt", ["v-sweep", "y_in", "x_out"],
          [(y, y, 1.5 + known["av"] * (y - 1.5) + known["vos"]) for y in (1.5, 1.505, 1.51)])
    currents = [step * 5e-6 for step in range(11)]
    write(folder / "model_convey.txt", ["i-sweep", "ix", "iz", "x_level"],
          [(i, i, known["iz0"] + known["ai"] * i, 1.5 + i / known["g_dc"]) for i in currents])

    ac_rows = []
    for f in sweep(1e4, 2e9, 40):
        admittance = loop(f, known) + 1 / R_PD + 2j * math.pi * f * (C_PD + known["c_x"])
        ac_rows.append((f, conveyor(f, known) * loop(f, known) / admittance, 1 / admittance))
    write(folder / "model_ac.txt", ["frequency", "transfer", "zx"], ac_rows)

    noise_rows = []
    for f in sweep(1e3, 1e7, 5):
        capacitive = (2 * math.pi * f * (C_PD + known["c_x"])) ** 2
        power = known["in_white"] ** 2 + known["e_n"] ** 2 * capacitive \
            + known["in_low"] ** 2 / (1 + (f / known["f_low"]) ** 2)
        noise_rows.append((f, math.sqrt(power)))
    write(folder / "model_noise.txt", ["frequency", "in_spectrum"], noise_rows)


def test_parameters_of_a_known_circuit(tmp_path):
    write_runs(tmp_path)
    parameters, transistors = fit_parameters(tmp_path)
    for name in ("g_hf", "f_f", "g_dc", "ai", "av", "vos", "iz0", "in_white"):
        assert parameters[name] == pytest.approx(KNOWN[name], rel=0.01, abs=0), name
    for name in ("f_z", "f_c", "c_x", "e_n", "in_low"):
        assert parameters[name] == pytest.approx(KNOWN[name], rel=0.05, abs=0), name
    assert parameters["f_low"] == pytest.approx(KNOWN["f_low"], rel=0.1, abs=0)
    for bit, weight in enumerate(WEIGHTS):
        assert parameters[f"w{bit}"] == pytest.approx(weight, rel=1e-6, abs=0)
    assert transistors["r_x_dc"] == pytest.approx(1 / KNOWN["g_dc"], rel=0.01, abs=0)


def test_codes_in_either_order(tmp_path):
    write_runs(tmp_path, codes=(0, 48, 40, 36, 34, 33, 32))
    parameters, _ = fit_parameters(tmp_path)
    assert [parameters[f"w{bit}"] for bit in range(6)] == pytest.approx(WEIGHTS, rel=1e-6, abs=0)
    assert parameters["vos"] == pytest.approx(KNOWN["vos"], rel=1e-6, abs=0)


def test_unequal_weights_are_told_apart(tmp_path):
    # bit 3 half again too large, as a drawing slip would make it
    weights = WEIGHTS[:3] + [1.5 * WEIGHTS[3]] + WEIGHTS[4:]
    write_runs(tmp_path, weights=weights)
    parameters, _ = fit_parameters(tmp_path)
    assert parameters["w3"] == pytest.approx(1.5 * WEIGHTS[3], rel=1e-6, abs=0)
    assert parameters["w2"] == pytest.approx(WEIGHTS[2], rel=1e-6, abs=0)


@pytest.mark.parametrize("name, factor", [("g_hf", 2), ("f_f", 2), ("f_f", 0.5), ("c_x", 2), ("f_c", 2)])
def test_factor_of_two_is_seen(tmp_path, name, factor):
    known = dict(KNOWN, **{name: KNOWN[name] * factor})
    write_runs(tmp_path, known=known)
    parameters, _ = fit_parameters(tmp_path)
    assert parameters[name] == pytest.approx(known[name], rel=0.05, abs=0)
    assert parameters[name] != pytest.approx(KNOWN[name], rel=0.3, abs=0)


def test_swapped_sign_of_the_loop_fails(tmp_path):
    known = dict(KNOWN, g_hf=-KNOWN["g_hf"])
    write_runs(tmp_path, known=known)
    with pytest.raises(MeasureError, match="not positive"):
        fit_parameters(tmp_path)


def test_x_falling_with_current_fails(tmp_path):
    known = dict(KNOWN, g_dc=-KNOWN["g_dc"])
    write_runs(tmp_path, known=known)
    with pytest.raises(MeasureError):
        fit_parameters(tmp_path)


def test_known_single_pole():
    frequency = sweep(1e5, 1e9)
    gain, pole = fit.single_pole(frequency, [2e-3 / (1 + 1j * f / 150e6) for f in frequency], 1e9)
    assert gain == pytest.approx(2e-3, rel=1e-6, abs=0)
    assert pole == pytest.approx(150e6, rel=1e-6, abs=0)


def test_minus_3db_of_one_pole():
    frequency = sweep(1e4, 1e9, 40)
    assert fit.minus_3db(frequency, [abs(1 / (1 + 1j * f / 80e6)) for f in frequency]) == pytest.approx(80e6, rel=0.01, abs=0)


def test_minus_3db_never_reached_fails():
    with pytest.raises(MeasureError):
        fit.minus_3db([1e6, 1e7], [1.0, 0.9])


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "model_ac.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        fit_parameters(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "model_trim.txt"
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    with pytest.raises(MeasureError):
        fit_parameters(tmp_path)


def test_missing_code_fails(tmp_path):
    write_runs(tmp_path, codes=(32, 33, 34, 36, 40, 48, 1))
    with pytest.raises(MeasureError, match="trim codes"):
        fit_parameters(tmp_path)


def test_report_names_every_parameter_with_its_unit():
    parameters = dict(KNOWN)
    parameters.update({f"w{bit}": weight for bit, weight in enumerate(WEIGHTS)})
    transistors = {"bw_hz": 250e6, "r_x_1mhz": 20.0, "in_1mhz": 6e-12}
    model = {"bw_hz": 230e6, "r_x_1mhz": 21.0, "in_1mhz": 6.1e-12, "trim_step_max_mv": 0.63,
             "trim_step_min_mv": 0.6}
    lines = dict(line.split(" = ") for line in report(parameters, transistors, model).splitlines())
    assert float(lines["bw_error_pct"]) == pytest.approx(-8.0)
    assert float(lines["g_hf_ms"]) == pytest.approx(3.0)
    assert float(lines["f_z_mhz"]) == pytest.approx(15.0)
    assert float(lines["w5_mv"]) == pytest.approx(19.6)
    assert float(lines["c_x_pf"]) == pytest.approx(0.25)
