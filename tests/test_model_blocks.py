import numpy as np
import pytest

from pescal import model, model_blocks
from pescal.wave import MeasureError

CORNER = {"vdd": 1.2, "temp": 27.0, "seed": 1}


def measured_values():
    return {
        "pll_i_up": 40.4e-6, "pll_i_dn": 40.3e-6, "dll_i_raise": 20.2e-6, "dll_i_lower": 20.1e-6,
        "pll_noise_up": 8e-23, "pll_noise_dn": 8e-23, "pll_pfd_reset": 0.3e-9, "dll_pfd_reset": 0.3e-9,
        "r1": 12e3, "c1": 13e-12, "c2": 0.3e-12, "r3": 10e3, "c3": 0.22e-12, "dll_c": 2.08e-12,
        "ref_jitter": 0.9e-12,
    } | CORNER


# LOGS

def test_log_values_are_read(tmp_path):
    log = tmp_path / "pump.log"
    log.write_text("Circuit: pump\npll_i_up = 4.04702E-05\nNote: fine\npll_i_dn = 4.03506e-05\n")
    assert model_blocks.read_log(log, ["pll_i_up", "pll_i_dn"]) == {"pll_i_up": 4.04702e-05, "pll_i_dn": 4.03506e-05}


def test_log_missing_value_fails(tmp_path):
    log = tmp_path / "pump.log"
    log.write_text("pll_i_up = 4.04702E-05\n")
    with pytest.raises(MeasureError, match="pll_i_dn"):
        model_blocks.read_log(log, ["pll_i_up", "pll_i_dn"])


@pytest.mark.parametrize("text", [
    "pll_i_up = 4e-05\nError: no such vector onoise_spectrum\n",
    "pll_i_up = 4e-05\ndoAnalyses: Timestep too small\n",
    "pll_i_up = abc\n",
    "pll_i_up = nan\n",
])
def test_log_with_an_error_or_garbled_value_fails(tmp_path, text):
    log = tmp_path / "pump.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        model_blocks.read_log(log, ["pll_i_up"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_blocks.read_log(tmp_path / "pump.log", ["pll_i_up"])


def _ac_file(path, freq, columns):
    names = ["frequency"] + [name for k in range(len(columns)) for name in (f"v(n{k})", f"v(n{k})")]
    rows = np.column_stack([freq] + [part for column in columns for part in (column.real, column.imag)])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_ac_file_and_capacitance(tmp_path):
    freq = np.logspace(4, 9, 51)
    impedance = 1 / (2j * np.pi * freq * 2e-12)
    _ac_file(tmp_path / "filters.txt", freq, [impedance, impedance, impedance])
    read_freq, columns = model_blocks.read_ac(tmp_path / "filters.txt")
    assert read_freq == pytest.approx(freq)
    assert model_blocks.capacitance_at(read_freq, columns[2]) == pytest.approx(2e-12, rel=1e-6)


def test_ac_file_with_missing_column_fails(tmp_path):
    freq = np.logspace(4, 9, 51)
    impedance = 1 / (2j * np.pi * freq * 2e-12)
    _ac_file(tmp_path / "filters.txt", freq, [impedance, impedance])
    with pytest.raises(MeasureError):
        model_blocks.read_ac(tmp_path / "filters.txt")


def test_inductive_impedance_is_not_a_capacitor():
    freq = np.logspace(4, 9, 51)
    with pytest.raises(MeasureError):
        model_blocks.capacitance_at(freq, 2j * np.pi * freq * 1e-6)


# PARAMETERS

def test_array_parameters_missing_without_fallback_fail():
    with pytest.raises(MeasureError, match="line_gain"):
        model_blocks.complete(measured_values(), {}, None)


def test_unknown_fallback_name_fails():
    with pytest.raises(MeasureError):
        model_blocks.complete(measured_values(), {}, "nominals")


def test_fallback_fills_and_names_itself():
    values, sources = model_blocks.complete(measured_values(), {}, model_blocks.FALLBACK_NAME)
    assert values["kfine"] == 0.9e9
    assert sources["kfine"].startswith("fallback")
    assert sources["line_delays"].startswith("fallback")
    slope, crossing = model.line_gain_at_lock(values["line_volts"], values["line_delays"])
    assert slope == pytest.approx(25e-9, rel=0.05)


def test_measured_array_parameter_is_kept():
    values, sources = model_blocks.complete(measured_values() | {"kfine": 0.8e9}, {"kfine": "array"}, "nominal")
    assert values["kfine"] == 0.8e9
    assert sources["kfine"] == "array"


def test_corner_values_from_signoff():
    corner = model_blocks.corner_values({"SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-20", "SIGNOFF_SEED": ""})
    assert corner == {"vdd": 1.08, "temp": -20.0, "seed": 1}


@pytest.mark.parametrize("environ", [
    {"SIGNOFF_TEMP": "27"},
    {"SIGNOFF_VDD": "high", "SIGNOFF_TEMP": "27"},
    {"SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "x"},
])
def test_corner_values_missing_or_garbled_fail(environ):
    with pytest.raises(MeasureError):
        model_blocks.corner_values(environ)


# SYSTEMVERILOG

def test_include_holds_every_parameter_and_the_table():
    values, _ = model_blocks.complete(measured_values(), {}, "nominal")
    text = model_blocks.sv_include(values)
    for name in ("KFINE_GHZ_PER_V = 0.9;", "PHI_22", "Q_R1_SIGMA", "STOP_NS", "function automatic real line_table_delay"):
        assert name in text
    assert "localparam int SEED = 1;" in text


def test_include_refuses_a_table_that_does_not_rise():
    values, _ = model_blocks.complete(measured_values(), {}, "nominal")
    values["line_volts"] = [0.0, 0.6, 0.5]
    values["line_delays"] = [4e-9, 10e-9, 12e-9]
    with pytest.raises(MeasureError):
        model_blocks.sv_include(values)


def test_include_refuses_a_value_that_is_not_a_number():
    values, _ = model_blocks.complete(measured_values(), {}, "nominal")
    values["pll_i_up"] = float("nan")
    with pytest.raises(MeasureError):
        model_blocks.sv_include(values)


def test_decks_name_the_corner_files(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    kit = tmp_path / "pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
    kit.mkdir(parents=True)
    (kit / "sg13g2_stdcell.spice").write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    decks = model_blocks.write_decks(tmp_path, header, netlist)
    assert sorted(path.stem for path in decks) == ["filters", "inbuf", "pfd", "pump"]
    for path in decks:
        text = path.read_text()
        assert f'.include "{header}"' in text and f'.include "{netlist}"' in text
        assert "set num_threads=1" in text


def test_decks_without_a_netlist_fail(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(MeasureError):
        model_blocks.write_decks(tmp_path, header, tmp_path / "cells.spice")
