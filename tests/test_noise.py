import math

import pytest

from bauvik import noise
from bauvik.noise import NoiseError

NETLIST = """* cells
.subckt s1_core bp1 bp2 bn1 bn2 top outp outn
+ cms cmi vcmt vcm pbias nbias vdda vss
XCP1 tp bp1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit
XCP2 tp bp2 sky130_fd_pr__cap_mim_m3_1 w=5.44
+ l=5.44
XCN1 tn bn1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCN2 tn bn2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy
XM1 tp top vcmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=8
.ends s1_core
.subckt s2_array bp1 bn1 top tp tn vcmt vss
XCP1 tp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
XCN1 tn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
.ends s2_array
"""


def test_units_on_each_top_plate_are_found_across_continuations():
    assert noise.sampling_units(NETLIST, "s1_core", "tp") == [(5.44, 5.44), (5.44, 5.44)]
    assert noise.sampling_units(NETLIST, "s1_core", "tn") == [(5.44, 5.44), (5.44, 5.44)]
    assert noise.sampling_units(NETLIST, "s2_array", "tp") == [(2.645, 2.645)]


def test_ports_span_continuation_lines():
    ports, body = noise.subcircuit(NETLIST, "s1_core")
    assert ports[:2] == ["bp1", "bp2"] and ports[-1] == "vss" and len(ports) == 15
    assert len(body) == 6


def test_missing_cell_or_plate_fails():
    with pytest.raises(NoiseError, match="res_amp2 not found"):
        noise.sampling_units(NETLIST, "res_amp2", "tp")
    with pytest.raises(NoiseError, match="no MIM unit on net top"):
        noise.sampling_units(NETLIST, "s1_core", "top")


def test_bias_resistors_go_into_s1_core_only():
    text = noise.with_top_plate_bias(NETLIST)
    core = text[text.index(".subckt s1_core"):text.index(".ends s1_core")]
    assert "rnoise_dc_p tp vcmt 1e9 noisy=0" in core
    assert "rnoise_dc_n tn vcmt 1e9 noisy=0" in core
    assert text.count("rnoise_dc_") == 2
    with pytest.raises(NoiseError):
        noise.with_top_plate_bias(NETLIST.replace("s1_core", "other"))


def test_sampled_noise_is_2kt_over_alpha_c():
    # 2kT/C at 85 C and 1 pF is (99.4 uV)^2; alpha = 0.8 raises it by 1/0.8
    assert math.sqrt(noise.sampled_noise(85, 1e-12, 1.0)) == pytest.approx(99.43e-6, rel=1e-3)
    assert noise.sampled_noise(85, 1e-12, 0.8) == pytest.approx(noise.sampled_noise(85, 1e-12, 1.0) / 0.8)
    assert noise.sampled_noise(85, 0.5e-12, 1.0) == pytest.approx(2 * noise.sampled_noise(85, 1e-12, 1.0))
    with pytest.raises(NoiseError):
        noise.sampled_noise(85, 1e-12, 1.2)
    with pytest.raises(NoiseError):
        noise.sampled_noise(85, 0.0, 0.8)


def test_white_density_integrates_to_density_squared_times_band(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("".join(f"{f:.6e} 1e-8\n" for f in (1e3, 1e4, 1e5, 1e6)))
    assert noise.integrated_power(path) == pytest.approx(1e-16 * (1e6 - 1e3))


def test_falling_density_weights_the_low_end(tmp_path):
    rising = tmp_path / "rising.txt"
    falling = tmp_path / "falling.txt"
    rising.write_text("0 0\n1 1\n")
    falling.write_text("0 1\n1 0\n")
    assert noise.integrated_power(rising) == pytest.approx(0.5)
    assert noise.integrated_power(falling) == pytest.approx(0.5)


def test_garbled_or_unordered_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("1e3 1e-8\n1e4 x\n")
    with pytest.raises(NoiseError, match="not two numbers"):
        noise.integrated_power(path)
    path.write_text("1e4 1e-8\n1e3 1e-8\n")
    with pytest.raises(NoiseError, match="do not rise"):
        noise.integrated_power(path)
    path.write_text("1e3 1e-8\n")
    with pytest.raises(NoiseError, match="fewer than two"):
        noise.integrated_power(path)
    path.write_text("1e3 nan\n1e4 1e-8\n")
    with pytest.raises(NoiseError, match="bad density"):
        noise.integrated_power(path)


def test_figures_must_all_be_printed_and_finite():
    text = "gain = 7.9\nalpha = 0.82\ncunit1 = 6.25e-14\ncunit2 = 1.56e-14\n"
    assert noise.read_figures(text)["alpha"] == pytest.approx(0.82)
    with pytest.raises(NoiseError, match="did not print cunit2"):
        noise.read_figures(text.replace("cunit2", "other"))
    with pytest.raises(NoiseError, match="non-finite gain"):
        noise.read_figures(text.replace("7.9", "nan"))


def test_main_without_a_run_folder_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main() == 1
    assert "noise: error" in capsys.readouterr().err
