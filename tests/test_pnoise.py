import math

import pytest

from pescal import pnoise
from pescal.wave import MeasureError

NMOS = "sg13g2_lv_nmos_psp w=1u"
PMOS = "sg13g2_lv_pmos_psp w=1u"

# A five-stage ring held on r1..r5, stage one's NMOS gate behind a switch, one coarse
# filter resistor, a fine diode and vmid divider in the bias cell, a line device and
# two bench parts.
LISTING = [
    "pnoise: known answer",
    ".model xarray.xs1.xmn:sg13g2_lv_nmos_psp psp103va type=+1",
    "rtn vtset vtune 10k",
    "vpnc anc vbnc dc 0 ac 1",
    "n.xarray.xmg.nsg13_lv_nmos anc en xarray.g1c 0 " + NMOS,
    "n.xbias.xrf.nr1 vbn 0 vbnc xbias.xrf.dt xbias.xrf:rmod_rhigh l=340u",
    "n.xbias.xmd.nsg13_lv_nmos vbnf vbnf 0 0 " + NMOS,
    "n.xbias.xrm.nr1 vdd 0 xbias.vmid xbias.xrm.dt xbias.xrm:rmod_rhigh l=170u",
    "n.xarray.xc1.xmn.nsg13_lv_nmos xarray.n1 ref 0 0 " + NMOS,
]
for k in range(1, 6):
    gate = "xarray.g1c" if k == 1 else "anc"
    LISTING += [
        f"rh{k} xarray.r{k} hs{k} 1",
        f"n.xarray.xs{k}.xmn.nsg13_lv_nmos xarray.r{k} {gate} 0 0 " + NMOS,
        f"n.xarray.xs{k}.xmp.nsg13_lv_pmos xarray.r{k} apc vdd vdd " + PMOS,
    ]

GAINS = {"vlock": 0.8, "landed": 1.0, "f_ring_ghz": 1.6, "gnc": 2.0, "gpc": -3.0, "gnf": 1.0, "gpf": -1.0}
HN = 2e-5  # A/V of one stage's NMOS path, 0.1 mA/V over five
HP = 4e-5


def noise_lines(parts):
    """Print lines of a noise run: parts maps a device to its sources (V/rtHz)."""
    lines = ["frequency = 1.000000e+06"]
    power = 0.0
    for device, sources in parts.items():
        total = math.sqrt(sum(value ** 2 for value in sources.values()))
        power += total ** 2
        lines.append(f"onoise_{device} = {total:.10e}")
        for source, value in sources.items():
            lines.append(f"onoise_{device}_{source} = {value:.10e}")
    return lines, math.sqrt(power)


def own_parts(side, stage):
    parts = {"n.xbias.xmd.nsg13_lv_nmos": {"idid": 5e-12}}
    if side == "n":
        parts[f"n.xarray.xs{stage}.xmn.nsg13_lv_nmos"] = {"idid": 3e-12, "flicker": 4e-12}
        parts[f"n.xarray.xs{stage}.xmp.nsg13_lv_pmos"] = {"idid": 1e-15}
        if stage == 1:
            parts["n.xarray.xmg.nsg13_lv_nmos"] = {"idid": 2e-12}
    else:
        parts[f"n.xarray.xs{stage}.xmp.nsg13_lv_pmos"] = {"idid": 1e-12}
        parts[f"n.xarray.xs{stage}.xmn.nsg13_lv_nmos"] = {"idid": 1e-15}
    return parts


def bias_parts():
    parts = {
        "n.xbias.xrf.nr1": {"body thermal noise": 1e-7, "body 1/f noise": 0.0},
        "n.xbias.xmd.nsg13_lv_nmos": {"idid": 2e-7},
        "n.xbias.xrm.nr1": {"body thermal noise": 1e-7},
        "n.xarray.xc1.xmn.nsg13_lv_nmos": {"idid": 1e-8},
        "n.xarray.xmg.nsg13_lv_nmos": {"idid": 1e-9},
        "n.xarray.xs2.xmn.nsg13_lv_nmos": {"idid": 1e-9},
        "rtn": {"thermal": 3e-7},
    }
    return parts


def write_run(folder, gains=GAINS, own=own_parts, bias=None):
    (folder / "pnoise_listing.txt").write_text(
        "\n".join(f"{index + 1:6d} : {line}" for index, line in enumerate(LISTING)) + "\n")
    (folder / "pnoise_gains.txt").write_text("".join(f"{name} = {value}\n" for name, value in gains.items()))
    (folder / "pnoise_resistors.txt").write_text("rhigh_noise_ratio = 1.002\nrppd_noise_ratio = 0.998\n")

    for side, current in (("n", HN), ("p", HP)):
        for stage in range(1, 6):
            lines, output = noise_lines(own(side, stage))
            lines.insert(1, f"inoise_spectrum = {output / current:.10e}")
            lines.insert(2, f"onoise_spectrum = {output:.10e}")
            (folder / f"pnoise_own_{side}{stage}.txt").write_text("\n".join(lines) + "\n")

    lines, output = noise_lines(bias or bias_parts())
    lines.insert(1, f"inoise_spectrum = {output:.10e}")
    lines.insert(2, f"onoise_spectrum = {output:.10e}")
    (folder / "pnoise_bias.txt").write_text("\n".join(lines) + "\n")


def test_known_answer(tmp_path):
    write_run(tmp_path)
    figures = pnoise.measure(tmp_path)

    # Hz/A: 2 GHz/V over 0.1 mA/V, 3 GHz/V over 0.2 mA/V
    k_n, k_p = 2e13, 1.5e13
    ring_nmos = 5 * k_n ** 2 * (10 * 9e-24 + 16e-24)
    ring_pmos = 5 * k_p ** 2 * 10 * 1e-24
    coarse = 1e18 * 1e-14 + k_n ** 2 * 4e-24
    fine = 1e18 * (4e-14 + 1e-14)
    other = 1e18 * 1e-16
    total = ring_nmos + ring_pmos + coarse + fine + other
    assert total == pytest.approx(284950)

    assert figures["l1m_dbc"] == pytest.approx(-68.4625, abs=0.005)
    assert figures["l1m_dbc"] == pytest.approx(10 * math.log10(total / 2e12), abs=1e-6)
    assert figures["share_ring_nmos_pct"] == pytest.approx(100 * ring_nmos / total, rel=1e-6)
    assert figures["share_ring_pmos_pct"] == pytest.approx(100 * ring_pmos / total, rel=1e-6)
    assert figures["share_coarse_pct"] == pytest.approx(100 * coarse / total, rel=1e-6)
    assert figures["share_fine_pct"] == pytest.approx(100 * fine / total, rel=1e-6)
    assert figures["share_other_pct"] == pytest.approx(100 * other / total, rel=1e-6)
    assert figures["share_folding_pct"] == pytest.approx(100 * 9 * 5 * (k_n ** 2 * 9e-24 + k_p ** 2 * 1e-24) / total)
    assert figures["bench_excluded_dbc"] == pytest.approx(10 * math.log10(9e4 / 2e12), abs=1e-6)
    assert figures["kring_n_ghz_per_ma"] == pytest.approx(20)
    assert figures["poly_resistors_noisy"] == 2


def test_white_noise_folds_but_flicker_does_not(tmp_path):
    def own(kind):
        def parts(side, stage):
            table = own_parts(side, stage)
            if side == "n":
                table[f"n.xarray.xs{stage}.xmn.nsg13_lv_nmos"] = {kind: 5e-12}
            return table
        return parts

    write_run(tmp_path, own=own("idid"))
    folded = pnoise.measure(tmp_path)["ring_nmos_dbc"]
    write_run(tmp_path, own=own("flicker"))
    plain = pnoise.measure(tmp_path)["ring_nmos_dbc"]
    assert folded - plain == pytest.approx(10.0, abs=1e-6)


def test_swapped_line_gain_fails(tmp_path):
    write_run(tmp_path, gains={**GAINS, "gnc": -2.0})
    with pytest.raises(MeasureError, match="wrong sign"):
        pnoise.measure(tmp_path)


def test_pmos_gain_of_either_sign_converts_alike(tmp_path):
    write_run(tmp_path)
    negative = pnoise.measure(tmp_path)
    write_run(tmp_path, gains={**GAINS, "gpc": 3.0})
    positive = pnoise.measure(tmp_path)
    assert positive["ring_pmos_dbc"] == pytest.approx(negative["ring_pmos_dbc"])


def test_unlocked_line_fails(tmp_path):
    write_run(tmp_path, gains={**GAINS, "landed": 0.0})
    with pytest.raises(MeasureError, match="did not lock"):
        pnoise.measure(tmp_path)


def test_missing_noise_print_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "pnoise_own_p3.txt").unlink()
    with pytest.raises(MeasureError, match="pnoise_own_p3.txt: no such file"):
        pnoise.measure(tmp_path)


def test_garbled_noise_print_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "pnoise_bias.txt"
    path.write_text(path.read_text().replace("onoise_rtn_thermal = ", "onoise_rtn_thermal = x"))
    with pytest.raises(MeasureError, match="not a number"):
        pnoise.measure(tmp_path)


def test_parts_that_do_not_add_up_fail(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "pnoise_own_p3.txt"
    text = path.read_text().replace("onoise_n.xarray.xs3.xmp.nsg13_lv_pmos_idid = 1.0000000000e-12",
                                    "onoise_n.xarray.xs3.xmp.nsg13_lv_pmos_idid = 2.0000000000e-12")
    path.write_text(text)
    with pytest.raises(MeasureError, match="do not add up"):
        pnoise.measure(tmp_path)


def test_renamed_ring_nodes_fail(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "pnoise_listing.txt"
    path.write_text(path.read_text().replace("rh4 xarray.r4 hs4 1", "rh4 xarray.q4 hs4 1"))
    with pytest.raises(MeasureError, match="reaches no ring device"):
        pnoise.measure(tmp_path)
