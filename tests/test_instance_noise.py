import math

import pytest

from erinf import bench, instance_noise, lna_bench
from erinf.errors import ErinfError

from conftest import hand_views as views, need

F = 60e9
NETWORK = """R1 RFIN RFOUT 25
XSHUNT RFOUT GND halves
R3 VCC GND 1k
.ends
.subckt halves top bottom
Ra top bottom 200
Rb top bottom 200"""


def output(powers, total=None, f=F, temp="27.000000"):
    """ngspice's noise print of these powers in V^2/Hz, with the markers and the analysis temperature."""
    lines = [f"Doing analysis at TEMP = {temp} and TNOM = 27.000000", instance_noise.START,
             f"frequency = {f:e}", "inoise_spectrum = 1.0e-09"]
    devices = {name: power for name, power in powers.items() if not any(
        name.startswith(other) and name[len(other)] in "_ " for other in powers if other != name)}
    total = sum(devices.values()) if total is None else total
    lines.append(f"onoise_spectrum = {math.sqrt(total):.9e}")
    lines += [f"onoise_{name} = {math.sqrt(power):.9e}" for name, power in powers.items()]
    lines.append(instance_noise.END)
    return "\n".join(lines) + "\n"


BASE = {"rsource": 4e-18, "rsource_thermal": 4e-18, "rload": 1e-18, "q.xdut.xq1.qnpn13g2": 2e-18,
        "q.xdut.xq1.qnpn13g2_ic": 1.5e-18, "q.xdut.xq1.qnpn13g2_rb": 0.5e-18, "r.xdut.xq1.rsub": 0.2e-18,
        "n.xdut.xrd1.nr1": 1e-18, "n.xdut.xrd1.nr1_body thermal noise": 0.6e-18,
        "n.xdut.xrd1.nr1_end 1 resistance thermal noise": 0.4e-18}


# in ngspice

def test_resistor_network_has_its_hand_shares(tmp_path):
    need("ngspice")
    bench_path = tmp_path / "bench.sp"
    bench_path.write_text(instance_noise.bench_text("test"))
    header = f".option temp=27\n.include {bench.PROBE}\n.param vdd=1.5\n"
    # at 1 MHz the pads are 7.6 Mohm, so the network is resistive
    noise = instance_noise.measure(tmp_path / "run", header, views(tmp_path, NETWORK), bench_path, f=1e6)
    # the source's branch is 75 ohm, so a shunt R over it has a share of 75^2 / (50 R)
    shares = noise.shares()
    assert shares["R1"] == pytest.approx(25 / 50, rel=0.01)
    assert shares["SHUNT"] == pytest.approx(75 ** 2 / (50 * 100), rel=0.01)
    assert shares["R3"] < 1e-6
    assert list(shares)[:2] == ["SHUNT", "R1"]
    assert noise.load / noise.source == pytest.approx(75 ** 2 / (50 * 50), rel=0.01)
    assert noise.temp_c == 27
    assert noise.factor_circuit() == pytest.approx(1 + 0.5 + 1.125, rel=0.01)
    kelvin = 27 + 273.15
    assert noise.nf_db() == pytest.approx(10 * math.log10(1 + 1.625 * kelvin / 290), abs=0.02)


def test_ngspice_error_fails(tmp_path):
    need("ngspice")
    bench_path = tmp_path / "bench.sp"
    bench_path.write_text(instance_noise.bench_text("test"))
    with pytest.raises(ErinfError, match="ngspice"):
        instance_noise.measure(tmp_path / "run", "", views(tmp_path, NETWORK), bench_path)


# the printed noise

def test_device_with_parts_counts_once():
    noise = instance_noise.parse(output(BASE), F)
    assert noise.instances["Q1"] == pytest.approx(2.2e-18, rel=1e-6)
    assert noise.instances["RD1"] == pytest.approx(1e-18, rel=1e-6)
    assert noise.shares() == pytest.approx({"Q1": 0.55, "RD1": 0.25}, rel=1e-6)
    assert noise.factor_circuit() == pytest.approx(1 + 0.55 + 0.25, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1e-18, 3e-18), (3e-18, 1e-18)])
def test_shares_run_from_the_largest(first, second):
    powers = {"rsource": 1e-18, "rload": 1e-18, "r.xdut.r1": first, "r.xdut.r2": second}
    shares = instance_noise.parse(output(powers), F).shares()
    assert list(shares) == (["R2", "R1"] if second > first else ["R1", "R2"])
    assert max(shares.values()) == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("temp, expected", [
    ("27.000000", 1 + 0.8 * 300.15 / 290),
    ("100.000000", 1 + 0.8 * 373.15 / 290),
])
def test_noise_figure_is_referred_to_290_k(temp, expected):
    noise = instance_noise.parse(output(BASE, temp=temp), F)
    assert noise.nf_db() == pytest.approx(10 * math.log10(expected), abs=1e-4)


def test_parts_that_do_not_add_up_fail():
    powers = dict(BASE, **{"q.xdut.xq1.qnpn13g2_rb": 0.6e-18})
    with pytest.raises(ErinfError, match="the parts of q.xdut.xq1.qnpn13g2 add up to"):
        instance_noise.parse(output(powers), F)


def test_missing_device_fails():
    powers = {name: power for name, power in BASE.items() if not name.startswith("n.xdut.xrd1")}
    with pytest.raises(ErinfError, match="the devices' noise adds up to"):
        instance_noise.parse(output(powers, total=7.2e-18 + 1e-18), F)


@pytest.mark.parametrize("name", ["rsource", "rload"])
def test_missing_termination_fails(name):
    powers = {key: value for key, value in BASE.items() if not key.startswith(name)}
    with pytest.raises(ErinfError, match=f"no noise of {name}"):
        instance_noise.parse(output(powers), F)


@pytest.mark.parametrize("old, new, message", [
    ("onoise_rload = 1.000000000e-09", "onoise_rload = 1.0e-09x", "rload is not a number"),
    ("onoise_rload = 1.000000000e-09", "onoise_rload = nan", "rload is nan"),
    ("onoise_rload = 1.000000000e-09", "onoise_rload = -1.0e-09", "rload is -1.0e-09"),
    ("onoise_rload = 1.000000000e-09", "onoise_rload 1.0e-09", "can't read the noise line"),
    ("onoise_rload = 1.000000000e-09", "onoise_rload = 1.0e-09\nonoise_rload = 1.0e-09", "printed twice"),
    ("onoise_rload = ", "rload = ", "is no noise vector"),
    ("onoise_r.xdut.xq1.rsub = ", "onoise_rr.xdut.xq1.rsub = ", "can't read the device name"),
    (instance_noise.END + "\n", "", "expected one"),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "", "expected one analysis temperature"),
    ("frequency = 6.000000e+10", "frequency = 5.900000e+10", "not 6e\\+10 Hz"),
])
def test_garbled_print_fails(old, new, message):
    text = output(BASE)
    assert old in text
    with pytest.raises(ErinfError, match=message):
        instance_noise.parse(text.replace(old, new), F)


def test_missing_total_fails():
    text = "\n".join(row for row in output(BASE).splitlines() if not row.startswith("onoise_spectrum"))
    with pytest.raises(ErinfError, match="no onoise_spectrum"):
        instance_noise.parse(text, F)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(ErinfError, match="absent.sp does not exist"):
        instance_noise.measure(tmp_path / "run", "", views(tmp_path, NETWORK), tmp_path / "absent.sp")


# against the sp bench

@pytest.mark.parametrize("offset_db, passes", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_noise_figure_must_match_the_sp_bench(offset_db, passes):
    noise = instance_noise.parse(output(BASE), F)
    sp_nf_db = noise.nf_db() + offset_db
    if passes:
        assert instance_noise.check_nf(noise, sp_nf_db) == pytest.approx(-offset_db)
    else:
        with pytest.raises(ErinfError, match="more than 0.01 dB apart"):
            instance_noise.check_nf(noise, sp_nf_db)


# the kit's MOS (PSP through OSDI): two flicker sources under one name, correlated parts

MOS = {"n.xdut.xmo1.nsg13_lv_pmos": 0.5e-18, "n.xdut.xmo1.nsg13_lv_pmos_idid": 0.45e-18,
       "n.xdut.xmo1.nsg13_lv_pmos_igig": 0.2e-18}


def with_twice(powers, name, first, second):
    """The print with name given twice, first and then second, as the OSDI model prints its flicker noise."""
    text = output(powers)
    line = f"onoise_{name} = {math.sqrt(first):.9e}"
    return text.replace(instance_noise.END, f"{line}\nonoise_{name} = {math.sqrt(second):.9e}\n{instance_noise.END}")


def test_mos_parts_need_not_add_up_and_repeated_flicker_adds_as_power():
    name = "n.xdut.xmo1.nsg13_lv_pmos_flicker"
    # 0.45 + 0.2 + 0.03 + 0.01 is over the total 0.5: the drain and induced gate noise are correlated
    noise = instance_noise.parse(with_twice(dict(BASE, **MOS), name, 0.03e-18, 0.01e-18), F)
    assert noise.instances["MO1"] == pytest.approx(0.5e-18)
    # the same with the two values in the other order
    again = instance_noise.parse(with_twice(dict(BASE, **MOS), name, 0.01e-18, 0.03e-18), F)
    assert again.instances == noise.instances


def test_repeated_name_outside_the_mos_fails():
    with pytest.raises(ErinfError, match="printed twice"):
        instance_noise.parse(with_twice(BASE, "q.xdut.xq1.qnpn13g2_ic", 1.5e-18, 1e-30), F)


@pytest.mark.parametrize("step, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_parts_may_miss_their_total_by_a_millionth_of_the_output(step, passes):
    # q.xdut.xq2's parts miss its total by far more than 0.1% of it, but by under or over 1e-6 of the output
    total = sum(power for name, power in BASE.items() if "_" not in name.split(".")[-1] or name == "rsource")
    device = {"q.xdut.xq2.qnpn13g2": 1e-24, "q.xdut.xq2.qnpn13g2_ic": 1e-24 + step * (total + 1e-24)}
    text = output(dict(BASE, **device))
    if passes:
        instance_noise.parse(text, F)
    else:
        with pytest.raises(ErinfError, match="the parts of q.xdut.xq2.qnpn13g2 add up to"):
            instance_noise.parse(text, F)


def test_noise_figure_without_named_instances():
    noise = instance_noise.parse(output(BASE), F)
    # leaving out Q1 takes its 2.2e-18 (the transistor and its substrate resistor) off what the source's 4e-18 sees
    assert noise.nf_db(("Q1",)) < noise.nf_db()
    excess = ((noise.total - noise.load - 2.2e-18) / noise.source - 1) * (27 + 273.15) / 290
    assert noise.nf_db(("Q1",)) == pytest.approx(10 * math.log10(1 + excess), abs=1e-9)
    with pytest.raises(ErinfError, match="no noise of Q9"):
        noise.nf_db(("Q9",))
