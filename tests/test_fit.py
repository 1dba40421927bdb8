import numpy as np
import pytest

from scupl import fit, spice
from synthetic import Record

STEP = 1e-12
VDD = 1.2

# core record: eb falls at LAUNCH and rises ENABLE later
LAUNCH = 0.8e-9
HOLD = 2.0e-9
CORE = dict(frequency=8.1e9, kick=0.5e-3, limit=32e-3, growth=0.125e-9, enable=HOLD, decay=0.2e-9)

# short record: the '1' of 0 1 0 0 launches LAUNCH_DELAY after its falling edge
SHORT = dict(frequency=8.0e9, kick=5.7e-3, limit=33e-3, growth=0.18e-9, enable=0.49e-9, decay=0.2e-9)
LEAD_IN = 0.1e-9
LAUNCH_DELAY = 0.35e-9
LEAKAGE = 3e-3


def ramp(time, points):
    """eb as a piecewise-linear gate signal through (time, level) points."""
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def core_record(end=5e-9, pulse=CORE, launch=LAUNCH):
    time = np.arange(int(round(end / STEP)) + 1) * STEP
    port = fit.model_pulse(time - launch, **pulse)
    eb = ramp(time, [(0, VDD), (launch - 80e-12, VDD), (launch + 80e-12, 0),
                     (launch + HOLD - 130e-12, 0), (launch + HOLD + 130e-12, VDD), (end, VDD)])
    return time, port, eb


def smooth_pulse(tau, pulse):
    """Model pulse with a short exponential lead-in, so its envelope is continuous at the launch."""
    lead = pulse["kick"] * np.exp(np.minimum(tau, 0) / LEAD_IN) * (tau < 0)
    carrier = np.sin(2 * np.pi * pulse["frequency"] * tau)
    return fit.model_pulse(tau, **pulse) + lead * carrier


def short_record(pulse=SHORT, leakage=LEAKAGE, end=9.4e-9, eb_low=None):
    record = Record(pattern="0100", end=end)
    time = record.time()
    port = np.zeros(len(time))
    for index, bit in enumerate(record.pattern):
        scale = 1.0 if bit == "1" else leakage
        port += scale * smooth_pulse(time - record.launch(index) - LAUNCH_DELAY, pulse)
    launch = record.launch(1) + LAUNCH_DELAY
    low = pulse["enable"] if eb_low is None else eb_low
    eb = ramp(time, [(0, VDD), (launch - 65e-12, VDD), (launch + 65e-12, 0),
                     (launch + low - 100e-12, 0), (launch + low + 100e-12, VDD), (end, VDD)])
    return time, port, record.clock(time), record.data(time), eb


def shaper_log(launches=(348.1, 348.3, 347.9, 348.0, 348.2, 348.5),
               rises=(207.1, 208.3, 208.0, 207.9, 208.6, 208.1)):
    lines = ["No. of Data Rows : 21170"]
    for launch, rise in zip(launches, rises):
        lines += [f"t_en_ns = {0.486:e}", f"launch_ps = {launch:e}", "lead_ps = 2.255e+02",
                  "trail_ps = -1.33e+02", "eb_fall_ps = 1.27e+02", f"eb_rise_ps = {rise:e}",
                  "e_rise_ps = 9.1e+01", "e_fall_ps = 8.4e+01"]
    lines += ["zero_pulses = 0.000000e+00", "supply_ua = 4.517904e+02"]
    return "\n".join(lines) + "\n"


# model
def test_model_envelope_starts_at_kick_and_levels_at_limit():
    arguments = dict(kick=2e-3, limit=30e-3, growth=0.1e-9, enable=2e-9, decay=0.2e-9)
    assert fit.model_envelope(0.0, **arguments) == pytest.approx(2e-3)
    assert fit.model_envelope(1.9e-9, **arguments) == pytest.approx(30e-3, rel=1e-6)
    assert fit.model_envelope(-1e-12, **arguments) == 0.0
    # one growth time on: 30 mV / sqrt(1 + 224 exp(-2))
    assert fit.model_envelope(0.1e-9, **arguments) == pytest.approx(5.36098e-3, rel=1e-5)
    # decay after enable
    top = fit.model_envelope(2e-9, **arguments)
    assert fit.model_envelope(2.2e-9, **arguments) == pytest.approx(top / np.e, rel=1e-9)


# envelope
def test_carrier_envelope_drops_the_second_harmonic():
    time = np.arange(4000) * STEP
    shape = 20e-3 * np.exp(-((time - 2e-9) / 0.6e-9) ** 2)
    carrier = np.sin(2 * np.pi * 8e9 * time)
    harmonic = 0.3 * np.sin(2 * np.pi * 16e9 * time)
    middle = slice(1500, 2500)
    raw = fit.measure.envelope(shape * (carrier + harmonic), STEP)
    found = fit.carrier_envelope(shape * (carrier + harmonic), STEP, 8e9)
    assert np.ptp(raw[middle] / shape[middle]) > 0.4
    assert np.max(np.abs(found[middle] / shape[middle] - 1)) < 0.01


def test_carrier_envelope_refuses_a_coarse_step():
    with pytest.raises(fit.FitError, match="coarse"):
        fit.carrier_envelope(np.zeros(1000), 50e-12, 8e9)


# core fits
def test_core_fit_known_answer():
    time, port, eb = core_record()
    assert fit.fit_core(time, port, eb)["decay_s"] == pytest.approx(CORE["decay"], rel=0.03)


def test_core_fit_follows_the_decay():
    time, port, eb = core_record(pulse=dict(CORE, decay=0.1e-9))
    assert fit.fit_core(time, port, eb)["decay_s"] == pytest.approx(0.1e-9, rel=0.05)


def test_core_fit_launches_on_the_fall_of_eb():
    # eb inverted: it rises at the launch and falls at the quench, which no core does
    time, port, eb = core_record()
    with pytest.raises(fit.FitError):
        fit.fit_core(time, port, VDD - eb)


# a fast rise that reaches the limit, and a slow one twice as long
@pytest.mark.parametrize("growth_s, enable_s, limit_tolerance, growth_tolerance",
                         [(0.15e-9, 0.5e-9, 0.01, 0.02), (0.3e-9, 0.8e-9, 0.02, 0.03)])
def test_growth_fit_on_envelope(growth_s, enable_s, limit_tolerance, growth_tolerance):
    time = np.arange(3000) * STEP
    envelope = fit.model_envelope(time - 0.5e-9, 3e-3, 30e-3, growth_s, enable_s, 0.2e-9)
    limit, growth = fit.fit_growth(time, envelope, 0.5e-9, 3e-3)
    assert limit == pytest.approx(30e-3, rel=limit_tolerance)
    assert growth == pytest.approx(growth_s, rel=growth_tolerance)


def test_growth_fit_refuses_a_falling_envelope():
    time = np.arange(3000) * STEP
    falling = 25e-3 * np.exp(-time / 0.2e-9)
    with pytest.raises(fit.FitError, match="no growth"):
        fit.fit_growth(time, falling, 0.5e-9, float(np.interp(0.5e-9, time, falling)))


def test_decay_fit_on_envelope():
    time = np.arange(3000) * STEP
    envelope = 25e-3 * np.exp(-np.maximum(time - 1e-9, 0) / 0.17e-9)
    assert fit.fit_decay(time, envelope, 1.1e-9) == pytest.approx(0.17e-9, rel=1e-3)


def test_top_check_refuses_a_ring_still_growing():
    time = np.arange(2000) * STEP
    envelope = 10e-3 + 10e-3 * time / time[-1]
    with pytest.raises(fit.FitError, match="top"):
        fit.check_top(time, envelope, 0.5e-9, 1.9e-9)


def test_core_fit_refuses_a_truncated_record():
    time, port, eb = core_record(end=4.0e-9)
    with pytest.raises(fit.FitError, match="truncated"):
        fit.fit_core(time, port, eb)


def test_core_fit_refuses_a_record_without_a_pulse():
    time, port, eb = core_record()
    with pytest.raises(fit.FitError, match="no pulse"):
        fit.fit_core(time, 1e-3 * port, eb)


def test_core_fit_refuses_a_record_without_a_quench():
    time, port, eb = core_record()
    eb = np.where(time > LAUNCH + 0.1e-9, 0.0, eb)
    with pytest.raises(fit.FitError, match="rising"):
        fit.fit_core(time, port, eb)


def test_decay_fit_refuses_a_tail_that_is_cut():
    time = np.arange(1300) * STEP
    envelope = 25e-3 * np.exp(-np.maximum(time - 1e-9, 0) / 0.2e-9)
    with pytest.raises(fit.FitError, match="truncated"):
        fit.fit_decay(time, envelope, 1.05e-9)


# leakage and short record
def test_leakage_from_energies():
    assert fit.leakage_from_energies(1e-19, 1e-15) == pytest.approx(1e-2, rel=1e-12)
    with pytest.raises(fit.FitError):
        fit.leakage_from_energies(1e-15, 1e-19)
    with pytest.raises(fit.FitError, match="no pulse"):
        fit.leakage_from_energies(1e-19, 0.0)


def test_short_fit_known_answer():
    time, port, clock, data, eb = short_record()
    found = fit.fit_short(time, port, clock, data, eb, SHORT["decay"])
    assert found["fc_hz"] == pytest.approx(SHORT["frequency"], rel=0.005)
    assert found["kick_v"] == pytest.approx(SHORT["kick"], rel=0.05)
    assert found["limit_v"] == pytest.approx(SHORT["limit"], rel=0.05)
    assert found["growth_s"] == pytest.approx(SHORT["growth"], rel=0.05)
    assert found["enable_s"] == pytest.approx(SHORT["enable"], rel=0.02)
    assert found["leakage"] == pytest.approx(LEAKAGE, rel=0.05)


# The enable comes from the pulse, not from eb, so a pulse that grows on
# after eb rises gives a later enable than eb shows.
def test_short_fit_takes_the_enable_from_the_pulse():
    time, port, clock, data, eb = short_record(pulse=dict(SHORT, enable=0.6e-9), eb_low=SHORT["enable"])
    found = fit.fit_short(time, port, clock, data, eb, SHORT["decay"])
    assert found["enable_s"] == pytest.approx(0.6e-9, rel=0.02)


def test_short_fit_reads_the_kick_at_the_fall_of_eb():
    time, port, clock, data, eb = short_record()
    late = np.interp(time - 0.1e-9, time, eb)
    found = fit.fit_short(time, port, clock, data, late, SHORT["decay"])
    assert found["kick_v"] > 1.5 * SHORT["kick"]


def test_short_fit_refuses_a_record_without_a_pulse():
    time, port, clock, data, eb = short_record()
    with pytest.raises(fit.FitError, match="no pulse"):
        fit.fit_short(time, 1e-3 * port, clock, data, eb, SHORT["decay"])


def test_short_fit_refuses_a_truncated_record():
    time, port, clock, data, eb = short_record(end=8.0e-9)
    with pytest.raises(fit.measure.MeasureError, match="truncated"):
        fit.fit_short(time, port, clock, data, eb, SHORT["decay"])


# enable, where the tail traced back meets the growth
def enable_case(enable=0.45e-9, decay=0.2e-9, end=3e-9):
    time = np.arange(int(round(end / STEP)) + 1) * STEP
    envelope = fit.model_envelope(time - 0.5e-9, 3e-3, 30e-3, 0.15e-9, enable, decay)
    return time, envelope


def test_enable_fit_known_answer():
    time, envelope = enable_case()
    found = fit.fit_enable(time, envelope, 0.5e-9, 3e-3, 30e-3, 0.15e-9, 0.2e-9)
    assert found == pytest.approx(0.45e-9, abs=2e-12)


def test_enable_fit_follows_a_later_end():
    time, envelope = enable_case(enable=0.3e-9)
    assert fit.fit_enable(time, envelope, 0.5e-9, 3e-3, 30e-3, 0.15e-9, 0.2e-9) == \
        pytest.approx(0.3e-9, abs=2e-12)


# A decay read twice too long traces the tail back higher, so the growth meets
# it early, and one twice too short meets it late.
def test_enable_fit_moves_with_a_wrong_decay():
    time, envelope = enable_case()
    early = fit.fit_enable(time, envelope, 0.5e-9, 3e-3, 30e-3, 0.15e-9, 0.4e-9)
    late = fit.fit_enable(time, envelope, 0.5e-9, 3e-3, 30e-3, 0.15e-9, 0.1e-9)
    assert early < 0.43e-9
    assert late > 0.47e-9


def test_enable_fit_refuses_a_cut_tail():
    time, envelope = enable_case(end=1.1e-9)
    with pytest.raises(fit.FitError, match="truncated"):
        fit.fit_enable(time, envelope, 0.5e-9, 3e-3, 30e-3, 0.15e-9, 0.2e-9)


@pytest.mark.parametrize("decay", [np.nan, 0.0, -0.2e-9])
def test_enable_fit_refuses_a_missing_decay(decay):
    time, envelope = enable_case()
    with pytest.raises(fit.FitError, match="decay"):
        fit.fit_enable(time, envelope, 0.5e-9, 3e-3, 30e-3, 0.15e-9, decay)


# shaper log
def test_shaper_figures_are_means():
    found = fit.shaper_figures(shaper_log())
    assert found["launch"] == pytest.approx(np.mean([348.1, 348.3, 347.9, 348.0, 348.2, 348.5]) * 1e-12, rel=1e-9)
    assert found["eb_rise"] == pytest.approx(np.mean([207.1, 208.3, 208.0, 207.9, 208.6, 208.1]) * 1e-12, rel=1e-9)
    assert found["trail"] == pytest.approx(-133e-12, rel=1e-9)


def test_core_edges_are_the_shaper_edges():
    edges = fit.core_edges(fit.shaper_figures(shaper_log()))
    assert sorted(edges) == sorted(fit.CORE_EDGES)
    assert edges["eb_fall"] == pytest.approx(127e-12, rel=1e-9)
    assert edges["e_fall"] == pytest.approx(84e-12, rel=1e-9)
    assert edges["lead"] == pytest.approx(225.5e-12, rel=1e-9)


def test_core_edges_refuse_a_missing_edge():
    shaper = fit.shaper_figures(shaper_log())
    del shaper["eb_rise"]
    with pytest.raises(fit.FitError, match="eb_rise"):
        fit.core_edges(shaper)


def test_shaper_log_with_a_negative_edge_fails():
    text = shaper_log().replace("eb_fall_ps = 1.27e+02", "eb_fall_ps = -1.27e+02")
    assert text != shaper_log()
    with pytest.raises(fit.FitError, match="eb_fall_ps"):
        fit.shaper_figures(text)


def test_shaper_log_with_a_missing_figure_fails():
    text = shaper_log().replace("launch_ps = 3.479000e+02\n", "")
    assert text != shaper_log()
    with pytest.raises(fit.FitError, match="launch_ps"):
        fit.shaper_figures(text)


def test_shaper_log_with_a_garbled_figure_fails():
    text = shaper_log().replace("launch_ps = 3.479000e+02", "launch_ps = 3.47900Oe+02")
    assert text != shaper_log()
    with pytest.raises(fit.FitError, match="not a number"):
        fit.shaper_figures(text)


# whole corner
def write_record(path, time, columns):
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, table, fmt="% .10e", header=" time " + " ".join(names), comments="")
    return path


def test_fit_corner_known_answer(tmp_path):
    time, port, eb = core_record()
    core = write_record(tmp_path / "core.txt", time, {
        "v(outp)": 1.0 + port / 2, "v(outn)": 1.0 - port / 2, "v(eb)": eb})
    time, port, clock, data, eb = short_record()
    short = write_record(tmp_path / "short.txt", time, {
        "v(outp)": 1.0 + port / 2, "v(outn)": 1.0 - port / 2, "v(clk)": clock, "v(data)": data,
        "v(xdut.eb)": eb})
    log = tmp_path / "shaper.log"
    log.write_text(shaper_log(launches=[350.0] * 6))

    found = fit.fit_corner(core, short, log)
    assert list(found) == list(fit.PARAMETERS)
    assert found["fc_hz"] == pytest.approx(SHORT["frequency"], rel=0.005)
    assert found["kick_v"] == pytest.approx(SHORT["kick"], rel=0.05)
    assert found["limit_v"] == pytest.approx(SHORT["limit"], rel=0.05)
    assert found["growth_s"] == pytest.approx(SHORT["growth"], rel=0.05)
    assert found["decay_s"] == pytest.approx(CORE["decay"], rel=0.03)
    assert found["enable_s"] == pytest.approx(SHORT["enable"], rel=0.02)
    assert found["launch_s"] == pytest.approx(350e-12, rel=1e-9)
    assert found["leakage"] == pytest.approx(LEAKAGE, rel=0.05)


def test_fit_corner_refuses_missing_files(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.fit_corner(tmp_path / "core.txt", tmp_path / "short.txt", tmp_path / "shaper.log")


def test_fit_corner_refuses_a_garbled_record(tmp_path):
    core = tmp_path / "core.txt"
    core.write_text(" time v(outp) v(outn) v(eb)\n" + "0 1 1 1.2\n" * 20 + "1e-12 1 x 1.2\n")
    log = tmp_path / "shaper.log"
    log.write_text(shaper_log())
    with pytest.raises(fit.FitError):
        fit.fit_corner(core, core, log)


# deck rendering
def test_render_includes_corner_and_cells_and_one_thread(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title line\n.include $ROOT/design/a.sp\nR1 a 0 1k\n.control\nrun\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    out = spice.render(deck, header, cells, "/project", tmp_path / "run" / "bench.sp")
    lines = out.read_text().splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2] == f".include {cells.resolve()}"
    assert lines[3] == ".include /project/design/a.sp"
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert "$ROOT" not in out.read_text()


def test_render_sets_parameters_after_the_includes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title\nV1 a 0 pwl(0 0 {lead} 1)\n.control\nrun\n.endc\n.end\n")
    out = spice.render(deck, deck, deck, "/project", tmp_path / "out.sp", {"lead": 2.25e-10, "trail": -1.3e-10})
    lines = out.read_text().splitlines()
    assert lines[3:5] == [".param lead=2.25e-10", ".param trail=-1.3e-10"]


@pytest.mark.parametrize("parameters", [{"lead": float("nan")}, {"lead time": 1e-10}, {"lead": "soon"}])
def test_render_refuses_a_bad_parameter(tmp_path, parameters):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title\n.control\nrun\n.endc\n.end\n")
    with pytest.raises((spice.SpiceError, ValueError)):
        spice.render(deck, deck, deck, "/project", tmp_path / "out.sp", parameters)


def test_render_refuses_a_missing_header(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="no such file"):
        spice.render(deck, tmp_path / "none.spice", deck, "/project", tmp_path / "out.sp")


def test_log_failures_are_found():
    assert spice.failures("Error on line 268 or its substitute:\n")
    assert spice.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert spice.failures("Error: measure  launch  :  failed!\n")
    assert not spice.failures("No. of Data Rows : 2536\nNote: Simulation executed from .control section\n")
