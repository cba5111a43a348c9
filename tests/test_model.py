# ----------------------------------------------------------------------
# test_model.py  model terms and composition on known answers
# ----------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lvmeasure import MeasurementError, TableError
from model import (
    CombinerModel,
    MacroModel,
    NetlistError,
    PgaModel,
    QuadratureNetwork,
    SimulationError,
    Sweep,
    TwoPort,
    decode_table,
    first_order_section,
    group_lines,
    match_figures,
    section_transfer,
)
from model.blocks import qsg_branches, superposition_error_pct
from model.netlist import gate_net, read_subcircuits, spice_number, wire_capacitors
from model.noise import device_densities, noise_figure, sort_pga_block
from model.simulate import Setting, fill_template, read_sweep_table, run_deck
from model.spread import (fit_mismatch, read_unit_table,
                          smallest_group_spread, unit_figures)

ROOT    = Path(__file__).resolve().parents[1]
FREQ    = np.array([2.3e9, 2.45e9, 2.6e9])
OMEGA   = 2.0 * math.pi * FREQ


def series(name, first, second, admittance):
    y = np.zeros((admittance.size, 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = admittance
    y[:, 0, 1] = y[:, 1, 0] = -admittance
    return TwoPort(name, first, second, y)


def shunt(name, net, admittance):
    y = np.zeros((admittance.size, 2, 2), dtype=complex)
    y[:, 0, 0] = admittance
    return TwoPort(name, net, None, y)


# ---- first-order section ---------------------------------------------

@pytest.mark.parametrize("resistance, capacitance", [(100.0, 0.2e-12),
                                                     (132.0, 1.3e-12)])
def test_section_is_all_pass_with_known_phase(resistance, capacitance):
    transfer = first_order_section(FREQ, resistance, capacitance)
    expected = -2.0 * np.degrees(np.arctan(OMEGA * resistance * capacitance))
    assert np.allclose(np.abs(transfer), 1.0, rtol=0.0, atol=1e-12)
    assert np.allclose(np.degrees(np.angle(transfer)), expected,
                       rtol=0.0, atol=1e-9)


def test_section_phase_catches_a_factor_of_two():
    right = np.degrees(np.angle(first_order_section(FREQ, 100.0, 0.5e-12)))
    wrong = np.degrees(np.angle(first_order_section(FREQ, 200.0, 0.5e-12)))
    assert np.all(np.abs(right - wrong) > 10.0)


def test_loaded_section_loses_amplitude():
    transfer = section_transfer(1e-2, 1j * 1e-2, y_load=1e-2)
    assert abs(transfer) < 1.0
    assert section_transfer(1e-2, 1e-2) == 0.0


# ---- PGA as a sum of groups -------------------------------------------

def synthetic_pga(points=3, seed=5):
    rng = np.random.default_rng(seed)
    terms = {}
    for weight in (1, 2, 4, 8):
        for line in ("p", "n", "d"):
            terms[weight, line] = rng.normal(size=points) + 1j * rng.normal(size=points)
    gate = {key: {"p": 0.01j * (1 + k), "n": 0.011j * (1 + k)} for k, key in
            enumerate(terms)}
    gate = {key: {name: np.full(points, value) for name, value in item.items()}
            for key, item in gate.items()}
    output = {key: np.full(points, 1e-4 * (1 + k)) for k, key in enumerate(terms)}
    return PgaModel(np.linspace(2.3e9, 2.6e9, points), terms, gate, output)


def test_group_lines_by_sign_and_magnitude():
    assert group_lines(11) == {1: "p", 2: "p", 4: "d", 8: "p"}
    assert group_lines(-6) == {1: "d", 2: "n", 4: "n", 8: "d"}
    assert group_lines(0) == {1: "d", 2: "d", 4: "d", 8: "d"}
    with pytest.raises(ValueError):
        group_lines(16)


def test_pga_sum_follows_the_lines():
    pga = synthetic_pga()
    g = pga.group_transconductance
    assert np.allclose(pga.transfer(5), g[1, "p"] + g[2, "d"] + g[4, "p"] + g[8, "d"])
    assert np.allclose(pga.transfer(-5), g[1, "n"] + g[2, "d"] + g[4, "n"] + g[8, "d"])
    assert np.allclose(pga.transfer(15), g[1, "p"] + g[2, "p"] + g[4, "p"] + g[8, "p"])


def test_pga_flipped_sign_reverses_the_current():
    unit = 1.8e-3 * np.exp(-1j * 0.3)
    terms = {}
    for weight in (1, 2, 4, 8):
        terms[weight, "p"] = np.full(3, weight * unit)
        terms[weight, "n"] = np.full(3, -weight * unit)
        terms[weight, "d"] = np.zeros(3, dtype=complex)
    pga = synthetic_pga()
    pga = PgaModel(pga.frequencies, terms, pga.group_gate_admittance,
                   pga.group_output_admittance)
    gate = np.full(3, 0.3 + 0.1j)
    plus = pga.short_circuit_current(11, gate)
    minus = pga.short_circuit_current(-11, gate)
    assert np.allclose(plus, 11 * unit * gate)
    assert np.allclose(minus, -plus)
    assert not np.allclose(pga.short_circuit_current(11, -gate), plus)


def test_pga_from_codes_recovers_every_code():
    truth = synthetic_pga()
    measured = {}
    for code in (0, 1, 2, 4, 8, -1, -2, -4, -8, 15, -15, 11, -6):
        measured[code] = (truth.transfer(code), truth.input_admittance(code),
                          truth.output_admittance(code))
    model = PgaModel.from_codes(truth.frequencies, measured)
    for code in range(-15, 16):
        assert np.allclose(model.transfer(code), truth.transfer(code))
        assert np.allclose(model.output_admittance(code),
                           truth.output_admittance(code))
        for gate in ("p", "n"):
            assert np.allclose(model.input_admittance(code)[gate],
                               truth.input_admittance(code)[gate])
    assert superposition_error_pct(model, measured) < 1e-9


def test_pga_from_codes_needs_every_group():
    truth = synthetic_pga()
    measured = {code: (truth.transfer(code), truth.input_admittance(code),
                       truth.output_admittance(code))
                for code in (0, 1, 2, 4, 8, -1, -2, -4)}
    with pytest.raises(MeasurementError, match="-8"):
        PgaModel.from_codes(truth.frequencies, measured)


# ---- composition ------------------------------------------------------

R_SERIES  = 80.0
R_BIAS    = 400.0
C_SERIES  = 0.6e-12


def synthetic_macro(g_i=2e-2, g_q=2e-2):
    """Resistive I path, capacitive Q path, each into R_BIAS at a gate.

    VG is tied down by a large shunt, so every gate sees only its own
    divider and the source sees all four in parallel.
    """
    points = FREQ.size
    conductance = np.full(points, 1.0 / R_SERIES, dtype=complex)
    capacitive = 1j * OMEGA * C_SERIES
    bias = np.full(points, 1.0 / R_BIAS, dtype=complex)
    elements = {
        "ri_p": series("ri_p", "inp", "gip", conductance),
        "ri_n": series("ri_n", "inn", "gin", conductance),
        "cq_p": series("cq_p", "inp", "gqp", capacitive),
        "cq_n": series("cq_n", "inn", "gqn", capacitive),
    }
    for gate in ("gip", "gin", "gqp", "gqn"):
        elements[f"rb_{gate}"] = series(f"rb_{gate}", "vg", gate, bias)
    network = QuadratureNetwork(elements, ("inp", "inn"),
                                {"i": ("gip", "gin"), "q": ("gqp", "gqn")},
                                "vg", FREQ)

    def flat(value):
        terms = {}
        for weight in (1, 2, 4, 8):
            terms[weight, "p"] = np.full(points, value * weight / 15, dtype=complex)
            terms[weight, "n"] = -terms[weight, "p"]
            terms[weight, "d"] = np.zeros(points, dtype=complex)
        zero = {key: {"p": np.zeros(points), "n": np.zeros(points)} for key in terms}
        out = {key: np.full(points, 1e-3 if key[1] != "d" else 0.0) for key in terms}
        return PgaModel(FREQ, terms, zero, out)

    combiner = CombinerModel(FREQ, np.full(points, 0.05 + 0.01j),
                             np.full(points, 2.0 - 1.0j))
    return MacroModel(network, flat(g_i), flat(g_q), combiner,
                      {"vg": np.full(points, 1e6)})


def hand_s21(code_i, code_q, g_i=2e-2, g_q=2e-2):
    # gate dividers and the source loaded by all four paths in parallel
    z_i = R_SERIES + R_BIAS
    z_q = 1.0 / (1j * OMEGA * C_SERIES) + R_BIAS
    z_side = 1.0 / (1.0 / z_i + 1.0 / z_q)
    v_side = 0.5 * z_side / (z_side + 50.0)
    v_i = 2.0 * v_side * R_BIAS / z_i
    v_q = 2.0 * v_side * R_BIAS / z_q
    current = g_i * code_i / 15 * v_i + g_q * code_q / 15 * v_q
    active = 1e-3 * (4 - list(group_lines(code_i).values()).count("d")
                     + 4 - list(group_lines(code_q).values()).count("d"))
    return 2.0 * (2.0 - 1.0j) * current / (0.05 + 0.01j + active)


@pytest.mark.parametrize("codes", [(15, 0), (0, 15), (11, 11), (-6, 14),
                                   (14, -6), (-15, 0)])
def test_composition_matches_a_hand_solution(codes):
    model = synthetic_macro()
    assert np.allclose(model.s21(*codes), hand_s21(*codes), rtol=1e-10)


def test_composition_swapped_iq_moves_the_phase():
    model = synthetic_macro()
    straight = model.s21(6, 14)
    swapped = model.s21(14, 6)
    assert np.allclose(swapped, hand_s21(14, 6), rtol=1e-10)
    assert np.all(np.abs(np.angle(straight / swapped)) > np.radians(5.0))


def test_composition_source_sees_the_divider():
    model = synthetic_macro()
    shunts = model.shunts(0, 0)
    z_i = R_SERIES + R_BIAS
    z_q = 1.0 / (1j * OMEGA * C_SERIES) + R_BIAS
    z_side = 1.0 / (1.0 / z_i + 1.0 / z_q)
    expected = z_side / (z_side + 50.0)
    assert np.allclose(model.network.input_voltage(shunts), expected, rtol=1e-10)


def test_input_match_of_the_divider():
    model = synthetic_macro()
    z_i = R_SERIES + R_BIAS
    z_q = 1.0 / (1j * OMEGA * C_SERIES) + R_BIAS
    z_input = 2.0 / (1.0 / z_i + 1.0 / z_q)
    expected = (z_input - 100.0) / (z_input + 100.0)
    assert np.allclose(model.s11(11, 11), expected, rtol=1e-10)


def test_decode_matches_the_states_bench():
    table = decode_table()
    assert [code for code, _ in table] == [15, 14, 11, 6, 0, -6, -11, -14,
                                           -15, -14, -11, -6, 0, 6, 11, 14]
    assert [code for _, code in table] == [0, 6, 11, 14, 15, 14, 11, 6, 0,
                                           -6, -11, -14, -15, -14, -11, -6]


# ---- model against transistors ---------------------------------------

def test_match_removes_common_offsets_only():
    rng = np.random.default_rng(3)
    macro = (0.8 + 0.2 * rng.random(16)) * np.exp(1j * np.radians(22.5 * np.arange(16)))
    model = macro * 1.1 * np.exp(1j * np.radians(37.0))
    figures = match_figures(model, macro)
    assert figures["phase_match_rms_deg"] < 1e-9
    assert figures["phase_offset_deg"] == pytest.approx(37.0)
    assert figures["gain_offset_db"] == pytest.approx(20.0 * math.log10(1.1))

    bent = model.copy()
    bent[5] *= np.exp(1j * np.radians(2.0))
    figures = match_figures(bent, macro)
    spread = np.full(16, -2.0 / 16)
    spread[5] += 2.0
    assert figures["phase_match_rms_deg"] == pytest.approx(
        np.sqrt(np.mean(spread ** 2)), rel=1e-3)
    assert figures["phase_match_worst_deg"] == pytest.approx(2.0 - 2.0 / 16, rel=1e-3)


def test_match_needs_sixteen_states():
    with pytest.raises(MeasurementError):
        match_figures(np.ones(15), np.ones(15))
    with pytest.raises(MeasurementError):
        match_figures(np.zeros(16), np.ones(16))


# ---- netlists ---------------------------------------------------------

QSG_TEXT = """
.subckt lv_qsg RF_INP RF_INN GIP GIN GQP GQN VG VSS
LIN   RF_INP  LINM   5.3n
RLIN  LINM    RF_INN 8.16
XRIP  RF_INP  IP     VSS  sky130_fd_pr__res_high_po  W=5.73  L=0.5
XCIP  IP      RF_INN      sky130_fd_pr__cap_mim_m3_1 W=9.62
+     L=9.62
XKIP  IP      GIP         sky130_fd_pr__cap_mim_m3_1 W=31.6  L=31.6
CWIP  IP      VSS    10f
.ends lv_qsg
"""


def test_netlist_reads_elements_and_joins_series_branches():
    cells = read_subcircuits(QSG_TEXT)
    qsg = cells["lv_qsg"]
    assert qsg.ports[-1] == "VSS"
    assert qsg.elements["xcip"].nodes == ("IP", "RF_INN")
    assert qsg.elements["xrip"].nodes == ("RF_INP", "IP", "VSS")
    branches = {branch.name: branch for branch in qsg_branches(qsg)}
    assert branches["LIN+RLIN"].ends == ["rf_inp", "rf_inn"]
    assert branches["LIN+RLIN"].resistive
    assert branches["CWIP"].ends == ["ip"]
    assert not branches["XCIP"].resistive
    assert wire_capacitors(qsg, ["ip"]) == {"ip": pytest.approx(10e-15)}


def test_netlist_numbers_and_errors():
    assert spice_number("5.3n") == pytest.approx(5.3e-9)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("40f") == pytest.approx(40e-15)
    with pytest.raises(NetlistError):
        spice_number("n5")
    with pytest.raises(NetlistError):
        read_subcircuits(".subckt a x y\nR1 x y 1k\n")


def test_gate_net_through_hierarchy_and_flat():
    text = """
.subckt unit GP OUT LP VSS
XMA DA GP VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15
XCA OUT LP DA VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15
.ends unit
.subckt pga GP GN OUTP P0 VSS
XU0 GN OUTP P0 VSS unit
X7 OUTP GP net_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends pga
"""
    cells = read_subcircuits(text)
    assert gate_net(cells, "pga", ["xu0", "xma"]) == "gn"
    assert gate_net(cells, "pga", ["xu0", "xca"]) == "p0"
    assert gate_net(cells, "pga", ["x7"]) == "gp"
    with pytest.raises(NetlistError):
        gate_net(cells, "pga", ["xu9"])


# ---- simulation output -----------------------------------------------

SWEEP = Sweep(3, 2.3e9, 2.6e9)


def write_rows(path, header, rows):
    path.write_text(" ".join(header) + "\n"
                    + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_sweep_table_reads_complex_columns(tmp_path):
    path = tmp_path / "t.txt"
    write_rows(path, ["frequency", "code", "y_re", "y_im"],
               [[f, 3.0, 1.0, -2.0] for f in SWEEP.frequencies])
    table = read_sweep_table(path, SWEEP, ["y"], ("code",))
    assert table["code"] == 3.0
    assert np.allclose(table["y"], 1.0 - 2.0j)


def test_sweep_table_missing_or_garbled_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sweep_table(tmp_path / "none.txt", SWEEP, ["y"])

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency y_re y_im\n2.3e9 1.0 nan-ish\n")
    with pytest.raises(TableError):
        read_sweep_table(garbled, SWEEP, ["y"])

    short = tmp_path / "short.txt"
    write_rows(short, ["frequency", "y_re", "y_im"], [[2.3e9, 1.0, 0.0]])
    with pytest.raises(MeasurementError, match="frequencies"):
        read_sweep_table(short, SWEEP, ["y"])

    shifted = tmp_path / "shifted.txt"
    write_rows(shifted, ["frequency", "y_re"],
               [[f, 1.0] for f in SWEEP.frequencies])
    with pytest.raises(TableError, match="y_im"):
        read_sweep_table(shifted, SWEEP, ["y"])


def test_template_needs_every_value():
    assert fill_template(".include $ROOT/x\nlet a = $&b", {"ROOT": "/r"}) == \
        ".include /r/x\nlet a = $&b"
    with pytest.raises(SimulationError, match="SWEEP"):
        fill_template("ac $SWEEP", {})


def test_failing_deck_raises(tmp_path):
    template = tmp_path / "broken.sp"
    template.write_text("broken deck\nV1 a 0 1\nX1 a b no_such_cell\n"
                        ".control\nop\n.endc\n.end\n")
    setting = Setting(ROOT, tmp_path, tmp_path / "h", tmp_path / "n", "tt")
    with pytest.raises(SimulationError, match="broken"):
        run_deck(setting, template, "broken", {})


def test_command_without_signoff_fails():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    environment["PYTHONDONTWRITEBYTECODE"] = "1"
    done = subprocess.run([sys.executable, "-m", "model", "bench"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "SIGNOFF_DIR" in done.stderr


# ---- mismatch spread -------------------------------------------------

def synthetic_unit_tables(count, line, slot, shared, seed=11):
    """Unit-run tables drawn from known line and slot errors."""
    rng = np.random.default_rng(seed)
    unit = 1.8e-3 * np.exp(-1j * 0.4)
    tables = []
    own = math.sqrt(slot ** 2 - shared ** 2)
    for _ in range(count):
        table = {0: 1e-6 + 0j}
        for weight in (1, 2, 4, 8):
            common = rng.normal(0.0, shared, weight)
            for sign in (1, -1):
                errors = common + rng.normal(0.0, own, weight)
                factor = 1.0 + rng.normal(0.0, line) + errors.mean()
                table[sign * weight] = table[0] + sign * weight * unit * factor
        tables.append(table)
    return tables


def test_fit_mismatch_recovers_line_and_slot_errors():
    tables = synthetic_unit_tables(4000, line=0.04, slot=0.03, shared=0.02)
    mismatch = fit_mismatch(tables)
    assert mismatch.samples == 4000
    assert mismatch.sigma_line.real == pytest.approx(0.04, rel=0.1)
    assert mismatch.sigma_slot.real == pytest.approx(0.03, rel=0.15)
    assert mismatch.shared.real == pytest.approx(0.02, rel=0.2)
    assert mismatch.sigma_line.imag < 0.005


def test_smallest_group_spread_adds_line_and_slot_errors():
    # one slot: its line's 4 % and its own 3 % add in quadrature to 5 %
    tables = synthetic_unit_tables(4000, line=0.04, slot=0.03, shared=0.02)
    spread = smallest_group_spread(tables)
    assert spread.real == pytest.approx(0.05, rel=0.05)
    assert spread.imag < 0.005
    tables = synthetic_unit_tables(4000, line=0.08, slot=0.03, shared=0.02)
    assert smallest_group_spread(tables).real == pytest.approx(
        math.hypot(0.08, 0.03), rel=0.05)


def test_unit_table_needs_every_code(tmp_path):
    path = tmp_path / "unit.txt"
    write_rows(path, ["code", "g_re", "g_im"],
               [[code, 1e-3 * code, 0.0] for code in (0, 1, 2, 4, 8, -1, -2, -4)])
    with pytest.raises(MeasurementError, match="codes"):
        read_unit_table(path)
    write_rows(path, ["code", "g_re", "g_im"],
               [[code, 1e-3 * code, 0.0] for code in (0, 1, 2, 4, 8, -1, -2, -4, -8)])
    figures = unit_figures(read_unit_table(path))
    assert figures["unit_gm_ms"] == pytest.approx(1.0)
    assert figures["group_8_ratio"] == pytest.approx(1.0)
    assert figures["sign_ratio"] == pytest.approx(1.0)


# ---- noise -----------------------------------------------------------

PGA_CELL = """
.subckt lv_pga GP GN OUTP OUTN VSSI P0 N0 D0 VSS
X1 DA GP VSSI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
X2 OUTP P0 DA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
X3 OUTN D0 DA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends lv_pga
"""


def noise_table(path, densities, total=None):
    names = ["frequency", "frequency", "inoise_spectrum"]
    values = [2.45e9, 2.45e9, 1e-9]
    for name, value in densities.items():
        names += [name, f"{name}.id" if name.startswith("onoise.") else f"{name}_thermal"]
        values += [value, value]
    names.append("onoise_spectrum")
    values.append(total if total is not None else
                  math.sqrt(sum(value ** 2 for value in densities.values())))
    write_rows(path, names, [values])


def test_noise_sorts_pga_devices_by_gate(tmp_path):
    path = tmp_path / "pga_noise.txt"
    noise_table(path, {
        "onoise.m.xpgai.x1.msky130_fd_pr__nfet_01v8": 3e-9,
        "onoise.m.xpgai.x2.msky130_fd_pr__nfet_01v8": 1e-9,
        "onoise.m.xpgai.x3.msky130_fd_pr__nfet_01v8": 2e-9,
        "onoise_r.xctli.xrs.rbody": 0.5e-9,
    })
    sweep = Sweep(1, 2.45e9, 2.45e9)
    densities = device_densities(path, sweep, 0)
    assert len(densities) == 4
    powers = sort_pga_block(read_subcircuits(PGA_CELL), densities, "xpgai",
                            {"xctli"}, {"xbias"})
    assert powers["transconductors"] == pytest.approx(9e-18)
    assert powers["cascodes"] == pytest.approx(1e-18)
    assert powers["idle_dummies"] == pytest.approx(4e-18)
    assert powers["bias"] == pytest.approx(0.25e-18)


def test_noise_parts_must_add_up(tmp_path):
    path = tmp_path / "pga_noise.txt"
    noise_table(path, {"onoise.m.xpgai.x1.msky130_fd_pr__nfet_01v8": 3e-9},
                total=6e-9)
    with pytest.raises(MeasurementError, match="adds up"):
        device_densities(path, Sweep(1, 2.45e9, 2.45e9), 0)
    with pytest.raises(FileNotFoundError):
        device_densities(tmp_path / "none.txt", Sweep(1, 2.45e9, 2.45e9), 0)


def test_noise_figure_of_equal_noise_is_3_db():
    nf, shares = noise_figure({"transconductors": 3.0, "combiner": 1.0}, 4.0)
    assert nf == pytest.approx(10.0 * math.log10(2.0))
    assert shares == {"transconductors": 75.0, "combiner": 25.0}
    with pytest.raises(MeasurementError):
        noise_figure({"combiner": 1.0}, 0.0)
