"""Tests of the DR-1 switch-gate check (tools/trameas/gates.py)."""

import numpy as np

NAMES = (["code"] + [f"go{b}" for b in range(8)] + [f"gd{b}" for b in range(8)]
         + ["vddf", "vdump"])


def ideal(codes, vddf=1.2, vdump=0.77):
    rows = []
    for k in codes:
        bits = [(k >> b) & 1 for b in range(8)]
        rows.append([k] + [vddf * x for x in bits] + [vdump * (1 - x) for x in bits]
                    + [vddf, vdump])
    return np.array(rows, dtype=float)


def write(wrdata, path, rows):
    return wrdata(path, NAMES, [rows[:, j] for j in range(rows.shape[1])])


def test_ideal_sweep_passes(wrdata, tmp_path, cli):
    path = write(wrdata, tmp_path / "g.txt", ideal(range(256)))
    code, figs, err = cli("gates", path, "--all-codes")
    assert code == 0, err
    assert figs == {"gate_codes": 256, "gate_faults": 0}


def test_split_msb_fails(wrdata, tmp_path, cli):
    rows = ideal(range(256))
    rows[128, 1 + 7] = 0.6          # code 128: MSB output gate at mid-level
    path = write(wrdata, tmp_path / "g.txt", rows)
    code, figs, err = cli("gates", path)
    assert code == 1 and figs == {}
    assert "code 128 go7" in err


def test_wrong_code_reached_fails(wrdata, tmp_path, cli):
    rows = ideal(range(256))
    rows[5, 1:] = ideal([4])[0, 1:]  # code 5 shows the gates of code 4: bit 0 never latched
    path = write(wrdata, tmp_path / "g.txt", rows)
    code, _, err = cli("gates", path)
    assert code == 1
    assert "code 5 go0" in err and "code 5 gd0" in err


def test_band_edge(wrdata, tmp_path, cli):
    rows = ideal([3])
    rows[0, 1] = 1.2 * 0.91          # 9 % low: inside the 10 % band
    assert cli("gates", write(wrdata, tmp_path / "a.txt", rows))[0] == 0
    rows[0, 1] = 1.2 * 0.89          # 11 % low: outside
    assert cli("gates", write(wrdata, tmp_path / "b.txt", rows))[0] == 1


def test_missing_codes_fail_with_all_codes(wrdata, tmp_path, cli):
    path = write(wrdata, tmp_path / "g.txt", ideal(range(255)))
    assert cli("gates", path, "--all-codes")[0] == 1


def test_missing_and_garbled_files_fail(tmp_path, cli):
    assert cli("gates", tmp_path / "none.txt")[0] == 1
    bad = tmp_path / "bad.txt"
    bad.write_text(" code go0\n 0 zz\n")
    assert cli("gates", bad)[0] == 1
