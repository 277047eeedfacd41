import math

import pytest

import noise


def test_cmim_from_width_and_length(tmp_path):
    netlist = tmp_path / "th.sp"
    netlist.write_text("xc3p holdp vss cap_cmim w=63.2u l=63.2u ; 6 pF\nxc3n holdn vss cap_cmim w=10u l=20u\n")
    assert noise.cmim_farad(netlist, "xc3p") == pytest.approx(1.5e-15 * 63.2 ** 2 + 40e-18 * 4 * 63.2)
    assert noise.cmim_farad(netlist, "xc3n") == pytest.approx(1.5e-15 * 200 + 40e-18 * 60)


@pytest.mark.parametrize("line", [
    "xc3p holdp vss cap_cmim w=63.2u\n",
    "xc3p holdp vss cap_cmim w=6f l=6f\n",
    "xc3p holdp vss rhigh w=4u l=20u\n",
    "xc3n holdp vss cap_cmim w=63.2u l=63.2u\n",
])
def test_cmim_refuses_garbled_or_missing(tmp_path, line):
    netlist = tmp_path / "th.sp"
    netlist.write_text(line)
    with pytest.raises(noise.NoiseError):
        noise.cmim_farad(netlist, "xc3p")


def test_estimate_known_answer():
    kt = noise.BOLTZMANN * 300.0
    unit, c2, c3 = 628e-15, 22.6e-12, 6e-12
    per_side = 2 * kt * 30 * unit / c2 ** 2 + kt / c2 + kt / c3
    total, sampled = noise.estimate(300.0 - 273.15, unit, c2, c3, 1e-10, 2e-9)
    assert sampled == pytest.approx(math.sqrt((2 * per_side + 2e-9) / 128))
    assert total == pytest.approx(math.sqrt(1e-10 + sampled ** 2))
    louder, _ = noise.estimate(300.0 - 273.15, unit, c2, c3, 1e-10, 4e-9)
    assert louder ** 2 - total ** 2 == pytest.approx(2e-9 / 128)
    smaller, _ = noise.estimate(26.85, unit, c2, c3 / 1000, 1e-10, 2e-9)
    assert smaller > 3 * total


def test_totals_read_last_value_and_refuse_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("output_stage_v2 = 1.0e-10\nota_band_v2 = 2e-12\noutput_stage_v2 = 3.0e-10\n")
    totals = noise.read_totals(log, ["output_stage_v2", "ota_band_v2"])
    assert totals == {"output_stage_v2": 3.0e-10, "ota_band_v2": 2e-12}
    with pytest.raises(noise.NoiseError):
        noise.read_totals(log, ["ota_wide_v2"])
    log.write_text("ota_wide_v2 = nan\n")
    with pytest.raises(noise.NoiseError):
        noise.read_totals(log, ["ota_wide_v2"])
