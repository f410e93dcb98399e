#-------------------------------------------------------------------------------
# test_fit_dco.py  table fit for the behavioural DCO
#-------------------------------------------------------------------------------
import re
import subprocess
import sys

import pytest

from model.fit_dco import BANDS, FitError, fit_table, main, read_points, write_include

FINE_CODES = (0, 512, 1023)


#-------------------------------------------------------------------------------
# Known table
#-------------------------------------------------------------------------------
def known_coefficients(band):
    # binary fractions, so every product below is exact in a double
    a = 1.0e9 - band * 9_765_625.0
    b = 163_840.0 - band * 1024.0
    c = -10.0 + band * 0.0625
    return a, b, c


def known_frequency(band, fine):
    a, b, c = known_coefficients(band)
    return a + b * fine + c * fine * fine


def known_rows(codes=FINE_CODES):
    return [(band, fine, known_frequency(band, fine)) for band in range(BANDS) for fine in codes]


def write_csv(path, rows, header="band,fine,frequency_hz"):
    body = "".join(",".join(str(cell) for cell in row) + "\n" for row in rows)
    path.write_text(header + "\n" + body)
    return path


def run_cli(tmp_path, csv_path):
    out = tmp_path / "dco_fit.spice"
    script = [sys.executable, "model/fit_dco.py", "--points", str(csv_path), "--out", str(out)]
    return subprocess.run(script, capture_output=True, text=True), out


def pwl_values(text, name):
    body = re.search(rf"\.func {name}\(band\) \{{pwl\(band,(.*?)\)\}}", text, re.S).group(1)
    numbers = [float(token) for token in re.findall(r"[-+0-9.eE]+", body.replace("+ ", " "))]
    return numbers[1::2]


#-------------------------------------------------------------------------------
# Exact recovery
#-------------------------------------------------------------------------------
def test_known_quadratic_is_recovered_exactly(tmp_path):
    table = fit_table(read_points(write_csv(tmp_path / "points.csv", known_rows())))
    assert table == [known_coefficients(band) for band in range(BANDS)]


def test_include_holds_the_exact_coefficients(tmp_path):
    table = fit_table(read_points(write_csv(tmp_path / "points.csv", known_rows())))
    write_include(tmp_path / "dco_fit.spice", table, "points.csv")
    text = (tmp_path / "dco_fit.spice").read_text()
    for column, name in enumerate(("dco_table_a", "dco_table_b", "dco_table_c")):
        assert pwl_values(text, name) == [row[column] for row in table]


def test_other_fine_codes_fit_the_same_quadratic(tmp_path):
    table = fit_table(read_points(write_csv(tmp_path / "points.csv", known_rows((256, 512, 768)))))
    assert table == [known_coefficients(band) for band in range(BANDS)]


def test_command_line_writes_the_include(tmp_path, repo, monkeypatch):
    monkeypatch.chdir(repo)
    result, out = run_cli(tmp_path, write_csv(tmp_path / "points.csv", known_rows()))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("*---")
    assert "dco_fit.spice" in text.splitlines()[1]
    assert len(pwl_values(text, "dco_table_c")) == BANDS


#-------------------------------------------------------------------------------
# Swapped and missing points
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("pair", [(0, 1), (1, 2), (0, 2)])
def test_swapped_fine_points_fail(tmp_path, pair):
    rows = known_rows()
    first, second = 7 * 3 + pair[0], 7 * 3 + pair[1]
    rows[first], rows[second] = ((rows[first][0], rows[first][1], rows[second][2]),
                                 (rows[second][0], rows[second][1], rows[first][2]))
    with pytest.raises(FitError, match="band 7"):
        fit_table(read_points(write_csv(tmp_path / "points.csv", rows)))


def test_swapped_bands_fail(tmp_path):
    rows = [((41 if band == 40 else 40 if band == 41 else band), fine, value)
            for band, fine, value in known_rows()]
    with pytest.raises(FitError, match="band 40 to 41"):
        fit_table(read_points(write_csv(tmp_path / "points.csv", rows)))


def test_missing_point_fails(tmp_path):
    rows = known_rows()
    del rows[12 * 3 + 1]
    with pytest.raises(FitError, match="band 12 has 2 points"):
        fit_table(read_points(write_csv(tmp_path / "points.csv", rows)))


def test_missing_band_fails(tmp_path):
    rows = [row for row in known_rows() if row[0] != 63]
    with pytest.raises(FitError, match="1 bands have no points: 63"):
        fit_table(read_points(write_csv(tmp_path / "points.csv", rows)))


def test_extra_fine_code_fails(tmp_path):
    rows = known_rows() + [(5, 700, known_frequency(5, 700))]
    with pytest.raises(FitError, match="band 5 has 4 points"):
        fit_table(read_points(write_csv(tmp_path / "points.csv", rows)))


def test_duplicate_point_fails(tmp_path):
    rows = known_rows() + [known_rows()[0]]
    with pytest.raises(FitError, match="given twice"):
        read_points(write_csv(tmp_path / "points.csv", rows))


#-------------------------------------------------------------------------------
# Garbled files
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("line, message", [
    ("3,512,fast", "not a number"),
    ("3,512", "expected 3 fields"),
    ("3,512,7e8,1", "expected 3 fields"),
    ("three,512,7e8", "not an integer"),
    ("3,5.5,7e8", "not an integer"),
    ("64,512,7e8", "outside 0..63"),
    ("3,1024,7e8", "outside 0..1023"),
    ("3,512,-7e8", "finite and positive"),
    ("3,512,nan", "finite and positive"),
    ("3,512,inf", "finite and positive"),
])
def test_garbled_row_fails(tmp_path, line, message):
    path = tmp_path / "points.csv"
    path.write_text("band,fine,frequency_hz\n" + line + "\n")
    with pytest.raises(FitError, match=message):
        read_points(path)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("band,fine,frequency_hz\n", "holds no points"),
    ("band,fine,freq\n0,0,7e8\n", "header must be"),
    ("0,0,7e8\n", "header must be"),
    ("\x00\x01\x02garbage\n", "header must be"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(FitError, match=message):
        read_points(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        read_points(tmp_path / "absent.csv")


def test_command_line_fails_on_a_garbled_file(tmp_path, repo, monkeypatch):
    monkeypatch.chdir(repo)
    path = tmp_path / "points.csv"
    path.write_text("band,fine,frequency_hz\n0,0,\n")
    result, out = run_cli(tmp_path, path)
    assert result.returncode != 0
    assert "fit_dco.py:" in result.stderr
    assert not out.exists()


def test_main_returns_nonzero_on_missing_points(tmp_path):
    rows = known_rows()[:-1]
    path = write_csv(tmp_path / "points.csv", rows)
    assert main(["--points", str(path), "--out", str(tmp_path / "fit.spice")]) == 1


def test_single_band_fit(tmp_path):
    """One band's three points give an include that holds that band alone."""
    csv_path = tmp_path / "one.csv"
    csv_path.write_text("band,fine,frequency_hz\n9,256,7.5e8\n9,512,7.75e8\n9,768,7.98e8\n")
    out = tmp_path / "one.spice"
    assert main(["--points", str(csv_path), "--out", str(out), "--band", "9"]) == 0
    text = out.read_text()
    assert "band 9 alone" in text and "8.5," in text and "9.5," in text
    # another band in the file, or the wrong band asked for, must fail
    csv_path.write_text("band,fine,frequency_hz\n9,256,7.5e8\n9,512,7.75e8\n9,768,7.98e8\n10,512,7.4e8\n")
    assert main(["--points", str(csv_path), "--out", str(out), "--band", "9"]) == 1
    csv_path.write_text("band,fine,frequency_hz\n9,256,7.5e8\n9,512,7.75e8\n9,768,7.98e8\n")
    assert main(["--points", str(csv_path), "--out", str(out), "--band", "8"]) == 1
