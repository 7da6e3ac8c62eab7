# ------------------------------------------------------------------------------
# test_gds_law.py  output-conductance fit and sweep reader
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sizing import gmid, sweep

KNOWN = {"a": 2.4e-3, "b": 0.34, "c": -0.58, "d": 0.67, "k": 4.6, "v0": 0.46}


def synthetic(params):
    rng = np.random.default_rng(7)
    count = 400
    width = rng.choice([1.0, 2.0, 4.0, 8.0], count)
    length = rng.choice(sweep.LENGTHS_UM, count)
    ids = 10 ** rng.uniform(-7, -4, count)
    vds = rng.uniform(0.1, 1.2, count)
    values = [params[name] for name in gmid.LAW_NAMES]
    return width, length, ids, vds, gmid.gds_law(values, width, length, ids, vds)


def test_fit_recovers_known_parameters():
    fit = gmid.fit_gds_law(*synthetic(KNOWN))
    for name, value in KNOWN.items():
        assert fit[name] == pytest.approx(value, rel=0.01), name
    assert fit["rms_log_error"] < 1e-6


@pytest.mark.parametrize("name", gmid.LAW_NAMES)
def test_fit_sees_a_factor_of_two(name):
    changed = dict(KNOWN, **{name: KNOWN[name] * 2})
    fit = gmid.fit_gds_law(*synthetic(changed))
    assert fit[name] == pytest.approx(changed[name], rel=0.01)
    assert fit[name] != pytest.approx(KNOWN[name], rel=0.1)


def test_fit_rejects_bad_data():
    width, length, ids, vds, gds = synthetic(KNOWN)
    with pytest.raises(ValueError):
        gmid.fit_gds_law(width, length, ids, vds, -gds)
    with pytest.raises(ValueError):
        gmid.fit_gds_law(width[:5], length[:5], ids[:5], vds[:5], gds[:5])


def write_sweep(folder, kind="nmos", corner="tt", garble=None):
    names = [sweep.instance_name(kind, l, w) for l in sweep.LENGTHS_UM for w in sweep.WIDTHS_UM]
    header = ["v-sweep"] + [f"@n.x{n}.nsg13_lv_{kind}[{v}]" for n in names for v in sweep.OPVARS]
    vgs = np.linspace(0, 1.2, 7)
    rows = []
    for vds in range(3):
        for v in vgs:
            rows.append([v] + [1e-6 * (1 + v)] * (len(header) - 1))
    for index in range(len(sweep.VSB)):
        path = folder / f"{kind}_{corner}_vsb{index}.txt"
        text = " ".join(header) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in r) for r in rows) + "\n"
        if garble == index:
            text = text.replace("e-06", "e-0x", 3)
        path.write_text(text)


def test_sweep_reader_reads_a_good_sweep(tmp_path):
    write_sweep(tmp_path)
    table = sweep.load("nmos", "tt", tmp_path)
    assert table["ids"].shape == (len(sweep.LENGTHS_UM), len(sweep.WIDTHS_UM), len(sweep.VSB), 3, 7)
    assert table["vgs"][-1] == pytest.approx(1.2)


def test_sweep_reader_fails_on_a_missing_file(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "nmos_tt_vsb2.txt").unlink()
    with pytest.raises(FileNotFoundError):
        sweep.load("nmos", "tt", tmp_path)


def test_sweep_reader_fails_on_a_garbled_file(tmp_path):
    write_sweep(tmp_path, garble=1)
    with pytest.raises(ValueError):
        sweep.load("nmos", "tt", tmp_path)


def test_table_lookup_fails_without_tables(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.Table.load("nmos", "tt", tmp_path)
