import pytest

from erinf import device, operating_point as op
from erinf.errors import ErinfError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "operating_point"


def table(name):
    return op.load_table(CASES / name)


def both_orders(name):
    rows = table(name)
    return [rows, rows[::-1]]


# loading

def test_the_loader_reads_columns_the_device_sweep_writes():
    assert set(op.COLUMNS) <= set(device.COLUMNS)


def test_a_table_loads_with_nx_as_int():
    rows = table("gain.csv")
    assert len(rows) == 6
    assert rows[0]["nx"] == 2 and isinstance(rows[0]["nx"], int)
    assert rows[-1]["ic_ma"] == 3.01


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(ErinfError, match="can't read the device table .*absent.csv"):
        op.load_table(tmp_path / "absent.csv")


def test_a_file_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "binary.csv"
    path.write_bytes(b"# written by erinf device\n\xff\xfe\n")
    with pytest.raises(ErinfError, match="binary.csv: the device table is not text"):
        op.load_table(path)


@pytest.mark.parametrize("name, message", [
    ("no_first_line.csv", r"no_first_line.csv, line 1: expected '# written by"),
    ("missing_column.csv", r"missing_column.csv, line 2: the header lacks rsopt_ohm"),
    ("bad_number.csv", r"bad_number.csv, line 4: nfmin_db is '2.5x9', not a number"),
    ("not_finite.csv", r"not_finite.csv, line 4: gmax_db is nan"),
    ("bad_nx.csv", r"bad_nx.csv, line 4: nx is '3.5', not a whole number"),
    ("short_row.csv", r"short_row.csv, line 4: 28 values for 29 columns"),
    ("long_row.csv", r"long_row.csv, line 4: 30 values for 29 columns"),
    ("no_rows.csv", r"no_rows.csv: the device table has no rows"),
])
def test_a_garbled_table_is_refused(name, message):
    with pytest.raises(ErinfError, match=message):
        table(name)


# VCE

@pytest.mark.parametrize("asked, expected", [(0.7, 0.6), (0.9, 1.0), (0.8, 0.6)])
def test_the_nearest_vce_is_taken_and_a_tie_takes_the_lower(asked, expected):
    for rows in both_orders("vce.csv"):
        vce, at_vce = op.nearest_vce(rows, asked)
        assert vce == expected
        assert len(at_vce) == 2 and all(row["vce_v"] == expected for row in at_vce)


def test_no_rows_have_no_nearest_vce():
    with pytest.raises(ErinfError, match="no rows"):
        op.nearest_vce([], 0.55)


def test_rows_of_two_vce_are_refused():
    rows = table("vce.csv")
    with pytest.raises(ErinfError, match="VCE 0.6 and 1 V"):
        op.noise_density(rows)
    with pytest.raises(ErinfError, match="VCE 0.6 and 1 V"):
        op.pick_nx(rows, 4.374, 50.0)


# noise density

def test_the_density_of_least_nfmin_is_the_grid_point():
    for rows in both_orders("noise.csv"):
        jc = op.noise_density(rows)
        assert jc == pytest.approx((4.374 * 1.0005 + 4.374 * 0.9994) / 2)


def test_equal_nfmin_takes_the_lower_density():
    for rows in both_orders("noise_tie.csv"):
        assert op.noise_density(rows) == pytest.approx(4.374, rel=1e-3)


def test_no_rows_have_no_noise_density():
    with pytest.raises(ErinfError, match="no rows"):
        op.noise_density([])


# Nx pick

def test_the_nx_of_rs_opt_nearest_50_ohm_is_taken():
    # at 3.42 mA/um2 Nx 7 has exactly 50 ohm, which must not count at 4.374
    for rows in both_orders("nx_pick.csv"):
        row, reason = op.pick_nx(rows, 4.374, 50.0)
        assert row["nx"] == 8
        assert reason == "Nx 8 is taken because its Rs,opt of 46.0 ohm at 4.37 mA/um2 is the nearest to 50 ohm, 8% off."


def test_an_equal_distance_takes_the_smaller_nx():
    for rows in both_orders("nx_tie.csv"):
        row, _ = op.pick_nx(rows, 4.374, 50.0)
        assert row["nx"] == 7


@pytest.mark.parametrize("jc, nx", [(2.091, 9), (3.42, 4)])
def test_rs_opt_just_inside_20_percent_passes(jc, nx):
    row, _ = op.pick_nx(table("rsopt_edge.csv"), jc, 50.0)
    assert row["nx"] == nx


@pytest.mark.parametrize("jc, nearest", [(2.674, "Nx 9 at 39.9 ohm"), (4.374, "Nx 4 at 60.1 ohm")])
def test_rs_opt_just_outside_20_percent_fails(jc, nearest):
    message = f"no Nx at {jc:.3g} mA/um2 has Rs,opt within 20% of 50 ohm; the nearest is {nearest}"
    with pytest.raises(ErinfError, match=message):
        op.pick_nx(table("rsopt_edge.csv"), jc, 50.0)


def test_a_density_off_the_grid_is_refused():
    with pytest.raises(ErinfError, match="no row at 4 mA/um2; the table's densities are 3.42, 4.37 mA/um2"):
        op.pick_nx(table("nx_pick.csv"), 4.0, 50.0)


# gain point

def test_the_gain_point_takes_less_current_within_the_margin():
    # Nx 5 at 3.0 mA has the best 8.0 dB; Nx 4 and 5 at 2.5 mA are within 0.1 dB of it
    # and Nx 3 at 2.0 mA is not. Nx 6 is 10 uA over the limit.
    for rows in both_orders("gain.csv"):
        row, reason = op.gain_point(rows, 3.0)
        assert (row["nx"], row["ic_ma"]) == (4, 2.5)
        assert "8.00 dB" in reason and "7.91 dB" in reason


def test_a_row_just_over_the_current_limit_is_refused():
    row, _ = op.gain_point(table("gain.csv"), 3.01)
    assert row["nx"] == 6
    row, _ = op.gain_point(table("gain.csv"), 3.009)
    assert row["nx"] == 4


def test_no_row_under_the_current_limit_fails():
    assert op.gain_point(table("gain.csv"), 1.0)[0]["nx"] == 2
    with pytest.raises(ErinfError, match="draws 0.99 mA or less"):
        op.gain_point(table("gain.csv"), 0.99)
