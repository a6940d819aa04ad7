import statistics

import numpy as np
import pytest

from rakwa import model_records as records
from rakwa import phasor


def write_samples(folder, phases, gains):
    for number, (phase, gain) in enumerate(zip(phases, gains), start=1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(
            f"code = 13\nphase_untrimmed_deg = {phase}\ngain_error_pct = {gain}\n")


def test_spreads_are_the_sample_sigmas(tmp_path):
    phases = [89.6 + 0.01 * k for k in range(12)]
    gains = [0.3 * (-1) ** k for k in range(12)]
    write_samples(tmp_path, phases, gains)
    found = records.spreads(tmp_path)
    assert found.samples == 12
    assert found.phase_sigma_deg == pytest.approx(statistics.stdev(phases), rel=1e-12, abs=0)
    assert found.gain_sigma_pct == pytest.approx(statistics.stdev(gains), rel=1e-12, abs=0)


def test_spreads_need_enough_samples(tmp_path):
    write_samples(tmp_path, [89.6] * 5, [0.1] * 5)
    with pytest.raises(records.RecordError, match="at least 10"):
        records.spreads(tmp_path)


def test_spreads_refuse_a_sample_without_its_figure(tmp_path):
    write_samples(tmp_path, [89.6 + 0.01 * k for k in range(12)], [0.1] * 12)
    (tmp_path / "tt_sample_3" / "command.log").write_text("code = 13\n")
    with pytest.raises(Exception, match="phase_untrimmed_deg"):
        records.spreads(tmp_path)


def test_draws_follow_the_spreads():
    spread = records.Spreads(phase_sigma_deg=0.1, gain_sigma_pct=0.2, samples=30, source="case")
    values = {"r1": 80e3, "rq": 100e3, "ca": 1e-12}
    draws, moves = records.draw_set(values, spread, -50.0, 4000)
    assert np.std(moves[:, 0], ddof=1) == pytest.approx(0.1 / 50.0, rel=0.05, abs=0)
    assert np.std(moves[:, 1], ddof=1) == pytest.approx(0.002, rel=0.05, abs=0)
    assert draws[7]["r1"] == pytest.approx(80e3 * (1 + moves[7, 0]), rel=1e-12, abs=0)
    assert draws[7]["rq"] == pytest.approx(100e3 * (1 + moves[7, 1]), rel=1e-12, abs=0)
    assert all(draw["ca"] == 1e-12 for draw in draws)
    # The same seed gives the same set
    again, _ = records.draw_set(values, spread, -50.0, 4000)
    assert again[123] == draws[123]


def test_draws_refuse_a_flat_phase():
    spread = records.Spreads(0.1, 0.2, 30, "case")
    with pytest.raises(records.RecordError):
        records.draw_set({"r1": 1.0, "rq": 1.0}, spread, 0.0, 10)


def test_irr_table_matches_the_phasor_measure():
    h_i = np.array([1.0 + 0j, 0.5 - 0.5j])
    h_q = np.array([1j, -0.5 - 0.5j])
    table = records.irr_table({"out0": h_i, "out1": h_q}, {"out0": h_q, "out1": h_i}, 2)
    assert table[0, 1] == pytest.approx(phasor.irr_db(h_i[1], h_q[1]), rel=1e-12, abs=0)
    assert table[1, 0] == pytest.approx(phasor.irr_db(h_q[0], h_i[0]), rel=1e-12, abs=0)


def test_fitted_card_reads_the_model_line(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt" / "model"
    folder.mkdir(parents=True)
    (folder / "model.sp").write_text("* deck\n.model rakwa_fitted rakwa a0=1400 r1=79998.3 cin=3.7e-13\n")
    assert records.fitted_card(tmp_path, "tt") == {"a0": 1400.0, "r1": 79998.3, "cin": 3.7e-13}
    (folder / "model.sp").write_text(".model rakwa_fitted rakwa a0=1400 r1=fast\n")
    with pytest.raises(records.RecordError, match="not a number"):
        records.fitted_card(tmp_path, "tt")
    (folder / "model.sp").write_text("* no card\n")
    with pytest.raises(records.RecordError, match="no .model card"):
        records.fitted_card(tmp_path, "tt")


def test_a_corner_without_its_log_is_a_failure(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.corner_figures(tmp_path, "ss")


def test_report_lists_a_failed_corner():
    figures = {"phase_delta_deg": 0.02, "phase_delta_trimmed_deg": 0.01, "phase_delta_band_deg": 0.1,
               "code": 13, "unity_gain_mhz": 24.0, "a0_db": 62.0, "r1_kohm": 80.0,
               "c1_code0_pf": 1.6, "c1_code31_pf": 2.5, "c1_step_ff": 30.0, "irr_model_db": 52.0,
               "irr_transistors_db": 51.0, "gain_error_model_pct": -0.1,
               "gain_error_transistors_pct": 0.0}
    text = records.report({"tt": figures, "ff": figures}, {"ss": "no log"}, None, None, None, None,
                          "log")
    assert "| ss | failed: no log |" in text
    assert "| tt | 13 | 0.020 deg |" in text


def test_header_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=1.08\n")
    assert records.header_vdd(header) == 1.08
    header.write_text(".temp -40\n")
    with pytest.raises(records.RecordError):
        records.header_vdd(header)



def kit_header(folder, supply=".param vdd=1.2\n"):
    """A corner header and the kit folders that it names, with empty compiled models."""
    (folder / "kit" / "models").mkdir(parents=True)
    (folder / "kit" / "osdi").mkdir()
    for name in records.KIT_OSDI:
        (folder / "kit" / "osdi" / name).write_text("")
    header = folder / "header.spice"
    header.write_text(f".lib {folder / 'kit' / 'models' / 'cornerMOSlv.lib'} mos_tt\n{supply}")
    return header


def test_copies_are_fed_as_the_benches_feed_the_ip(tmp_path, monkeypatch):
    monkeypatch.setattr(records.model, "compiled_model", lambda: tmp_path / "rakwa.osdi")
    header = kit_header(tmp_path)
    values = {"r1": 80e3, "rq": 100e3}
    lines = records.copies_deck(header, [values, values], [13, 0], "ac lin 1 1meg 1meg").splitlines()
    assert f".include {header}" in lines
    assert f"pre_osdi {tmp_path / 'kit' / 'osdi' / 'psp103.osdi'}" in lines
    assert "ven en_src 0 dc 1.2" in lines and "vside side_src 0 dc 0" in lines
    for index in range(2):
        instance = next(line for line in lines if line.startswith(f"n{index} "))
        nodes = instance.split()[1:-1]
        assert nodes[9:11] == [f"en{index}", f"side{index}"] and nodes[-2:] == ["vdd", "0"]
        assert f"xfeed{index} ibias{index} bias_feed" in lines
        assert f"ren{index} en_src en{index} 1k" in lines
    assert "vgen_meter gen_out ibias dc 0" in lines


def test_copies_need_the_corner_supply(tmp_path, monkeypatch):
    monkeypatch.setattr(records.model, "compiled_model", lambda: tmp_path / "rakwa.osdi")
    header = kit_header(tmp_path, supply="")
    with pytest.raises(records.RecordError, match="sets no vdd"):
        records.copies_deck(header, [{"r1": 80e3}], [13], "ac lin 1 1meg 1meg")


def test_copies_need_the_kit_models(tmp_path, monkeypatch):
    monkeypatch.setattr(records.model, "compiled_model", lambda: tmp_path / "rakwa.osdi")
    header = kit_header(tmp_path)
    (tmp_path / "kit" / "osdi" / "psp103.osdi").unlink()
    with pytest.raises(records.RecordError, match="psp103.osdi"):
        records.copies_deck(header, [{"r1": 80e3}], [13], "ac lin 1 1meg 1meg")
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(records.RecordError, match="no kit library"):
        records.copies_deck(header, [{"r1": 80e3}], [13], "ac lin 1 1meg 1meg")
