"""Device tables and their loader."""

import math
import re

import numpy as np
import pytest

from avelo_vernier import devices, spice

TABLES = devices.DeviceTables()
NMOS, PMOS = devices.DEVICES


def stored(device):
    with np.load(devices.table_path(device), allow_pickle=False) as archive:
        return {key: np.array(archive[key]) for key in archive.files}


def node(axis, value):
    return getattr(devices, axis).index(value)


# Grid points and interpolation

@pytest.mark.parametrize("device", devices.DEVICES)
def test_grid_point_reads_back_exactly(device):
    data = stored(device)
    corner, temp, vgs, vds, l, w = "ss", 85.0, 0.7, 0.6, 0.5, 2.0
    index = (devices.CORNERS.index(corner), node("TEMPERATURES", temp), node("LENGTHS", l),
             node("WIDTHS", w), node("VDS", vds), node("VGS", vgs))
    for quantity in devices.QUANTITIES:
        value = TABLES.lookup(quantity, device, corner, temp, vgs, vds, l, w)
        print(f"{device} {quantity} at a grid point: {value:.6g}")
        assert value == float(data[quantity][index]) * w


@pytest.mark.parametrize("device", devices.DEVICES)
@pytest.mark.parametrize("quantity", list(devices.QUANTITIES))
def test_interpolation_lies_between_grid_points(device, quantity):
    base = {"temp": 27.0, "vgs": 0.6, "vds": 0.4, "l": 0.35, "w": 1.0}
    between = {"temp": (27.0, 85.0), "vgs": (0.6, 0.7), "vds": (0.4, 0.5), "l": (0.35, 0.5), "w": (1.0, 2.0)}
    for name, (low, high) in between.items():
        values = []
        for value in (low, (low + high) / 2, high):
            query = dict(base, **{name: value})
            values.append(TABLES.lookup(quantity, device, "tt", query["temp"], query["vgs"], query["vds"],
                                        query["l"], query["w"]) / query["w"])
        print(f"{device} {quantity} along {name}: {values}")
        assert min(values[0], values[2]) <= values[1] <= max(values[0], values[2])
        assert values[1] != values[0] or values[0] == values[2]


def test_interpolation_between_grid_points_of_opposite_sign():
    data = stored(PMOS)
    index = (0, node("TEMPERATURES", -20.0), node("LENGTHS", 10.0), node("WIDTHS", 10.0), node("VDS", 1.2))
    low, high = data["gm"][index][0], data["gm"][index][1]
    print(f"PMOS gm per um at VGS 0 and 0.1 V: {low:.3g}, {high:.3g}")
    assert low < 0 < high
    value = TABLES.gm(PMOS, "tt", -20.0, 0.05, 1.2, 10.0, 10.0) / 10.0
    assert low <= value <= high


def test_array_queries_match_scalar_queries():
    vgs = np.array([0.25, 0.65, 1.05])
    values = TABLES.current(NMOS, "ff", 40.0, vgs, 0.7, 0.3, 1.5, 3)
    for gate, value in zip(vgs, values):
        assert value == pytest.approx(TABLES.current(NMOS, "ff", 40.0, float(gate), 0.7, 0.3, 1.5, 3), rel=1e-12, abs=0)


# Agreement with ngspice

def test_table_values_match_a_fresh_ngspice_run(tmp_path):
    # One device off the grid on every axis, and a four-finger one on the
    # grid whose gate capacitance shows the overlap and the fringe handling.
    bias = {NMOS: ("n", 1), PMOS: ("p", -1)}
    vgs, vds, l, w, nf = 0.65, 0.45, 0.8, 6.0, 2
    lines = ["* device table check", *spice.corner_lines("tt"), ".temp 27"]
    for device, (kind, sign) in bias.items():
        lines += [f"vg{kind} g{kind} 0 {sign * vgs}", f"vd{kind} d{kind} 0 {sign * vds}",
                  f"x{kind} d{kind} g{kind} 0 0 {device} w={w:g}u l={l:g}u ng={nf}",
                  f"vg{kind}4 g{kind}4 0 dc {sign * 0.6} ac 1", f"vd{kind}4 d{kind}4 0 {sign * 0.6}",
                  f"x{kind}4 d{kind}4 g{kind}4 0 0 {device} w=20u l=0.13u ng=4"]
    lines += [".control", "set num_threads=1", "op"]
    for kind in "np":
        for name in ("ids", "gm", "gds"):
            lines += [f"let {kind}_{name} = @n.x{kind}.nsg13_lv_{kind}mos[{name}]", f"print {kind}_{name}"]
        lines += [f"let {kind}_cjd = @n.x{kind}4.nsg13_lv_{kind}mos[cjd]", f"print {kind}_cjd"]
    lines += ["ac lin 1 1e6 1e6"]
    for kind in "np":
        lines += [f"let {kind}_cgate = abs(imag(i(vg{kind}4))) / (2 * pi * 1e6)", f"print {kind}_cgate"]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), tmp_path)
    names = [f"{kind}_{name}" for kind in "np" for name in ("ids", "gm", "gds", "cjd", "cgate")]
    figures = spice.figures(log, names)

    for device, (kind, _) in bias.items():
        checks = {
            "id": (TABLES.current(device, "tt", 27.0, vgs, vds, l, w, nf), figures[f"{kind}_ids"], 0.05),
            "gm": (TABLES.gm(device, "tt", 27.0, vgs, vds, l, w, nf), figures[f"{kind}_gm"], 0.05),
            "gds": (TABLES.gds(device, "tt", 27.0, vgs, vds, l, w, nf), figures[f"{kind}_gds"], 0.15),
            "cgg": (TABLES.cgg(device, "tt", 27.0, 0.6, 0.6, 0.13, 20.0, 4), figures[f"{kind}_cgate"], 0.01),
            "cdb": (TABLES.cdb(device, "tt", 27.0, 0.6, 20.0, 4), figures[f"{kind}_cjd"], 0.01),
        }
        for name, (table, simulated, tolerance) in checks.items():
            print(f"{device} {name}: table {table:.4g}, ngspice {simulated:.4g}")
            assert table == pytest.approx(simulated, rel=tolerance, abs=0)


def test_mismatch_seed_fixes_the_draws(tmp_path):
    geometries = ((1.0, 1.0),)
    runs = {}
    for label, seed in (("a", 7), ("b", 7), ("c", 8)):
        _, result, first, _ = devices.sample_mismatch(seed, tmp_path / label, pairs=2, geometries=geometries)
        runs[label] = (result, first)
        print(f"seed {seed}: first draws {first}")
    assert runs["a"][1] == runs["b"][1]
    assert all(runs["a"][1][name] != runs["c"][1][name] for name in runs["a"][1])
    dvt, dbeta = runs["a"][0][(NMOS, 0)]
    np.testing.assert_array_equal(dvt, runs["b"][0][(NMOS, 0)][0])
    assert np.all(dvt != 0) and np.all(dbeta != 0)


# Mismatch coefficients

def kit_sigma(name):
    text = spice.model_lib("sg13g2_moslv_mismatch.lib").read_text()
    return float(re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE).group(1))


@pytest.mark.parametrize("device", devices.DEVICES)
def test_pelgrom_coefficients_follow_the_kit_card(device):
    found = TABLES.mismatch(device)
    single = kit_sigma(f"{device.replace('sg13_', 'sg13g2_')}_delvto_mm") * 1e3
    print(f"{device}: A_VT {found['a_vt_mv_um']:.3f} mV um from {found['pairs']} pairs, "
          f"card {single} mV um a device")
    assert found["a_vt_mv_um"] == pytest.approx(math.sqrt(2) * single, rel=0.1)
    assert found["seeds"] == list(devices.MISMATCH_SEEDS)
    assert all(count == devices.MISMATCH_PAIRS_PER_RUN * len(devices.MISMATCH_SEEDS) for count in found["pairs"])
    assert 0.3 < found["a_beta_pct_um"] < 2.0
    assert TABLES.sigma_dvt(device, 4.0, 1.0) == pytest.approx(found["a_vt_mv_um"] * 1e-3 / 2)


def synthetic_device(vgs, vt, beta, vds=devices.MISMATCH_VDS):
    thermal = 0.0258 * 1.3
    overdrive = thermal * np.log1p(np.exp((vgs - vt) / thermal))
    current = beta * vds * overdrive / (1 + 0.8 * overdrive)
    return current, np.gradient(current, vgs)


def test_threshold_extraction_sees_a_known_shift():
    vgs = np.arange(0, 1.2001, devices.MISMATCH_VGS_STEP)
    vt_a, beta_a = devices.threshold_and_beta(vgs, *synthetic_device(vgs, 0.300, 1e-3), devices.MISMATCH_VDS)
    vt_b, beta_b = devices.threshold_and_beta(vgs, *synthetic_device(vgs, 0.305, 1.01e-3), devices.MISMATCH_VDS)
    print(f"dVT {1e3 * (vt_b - vt_a):.3f} mV, dbeta/beta {100 * (beta_b / beta_a - 1):.3f} %")
    assert vt_b - vt_a == pytest.approx(0.005, abs=3e-4)
    assert beta_b / beta_a - 1 == pytest.approx(0.01, abs=5e-4)


def test_threshold_extraction_refuses_a_peak_at_the_sweep_end():
    vgs = np.arange(0, 1.2001, devices.MISMATCH_VGS_STEP)
    current = 1e-4 * vgs**2
    with pytest.raises(devices.GenerationError):
        devices.threshold_and_beta(vgs, current, 2e-4 * vgs, devices.MISMATCH_VDS)


def test_pelgrom_fit():
    geometries = ((1.0, 1.0), (3.0, 3.0), (10.0, 10.0))
    exact = [0.005 / math.sqrt(w * l) for w, l in geometries]
    assert devices.pelgrom_fit(geometries, exact) == pytest.approx(0.005)
    high = devices.pelgrom_fit(geometries, [exact[0] * 1.2, exact[1], exact[2]])
    low = devices.pelgrom_fit(geometries, [exact[0], exact[1], exact[2] * 1.2])
    assert 0.005 < high < 0.006 and 0.005 < low < 0.006
    for bad in ([0.0, exact[1], exact[2]], [math.nan, exact[1], exact[2]], exact[:2]):
        with pytest.raises(devices.GenerationError):
            devices.pelgrom_fit(geometries, bad)


# Table files

def test_tables_match_the_kit_and_the_budget():
    size = 0
    for device in devices.DEVICES:
        data = stored(device)
        assert str(data["note"]) == devices.NOTE
        assert str(data["kit_digest"]) == devices.kit_digest()
        size += devices.table_path(device).stat().st_size
    print(f"tables hold {size / 1e6:.2f} MB")
    assert size < 2e6
    assert devices.NOTE in (devices.TABLES / "README.md").read_text()


def test_missing_table_raises(tmp_path):
    with pytest.raises(devices.TableError, match="missing"):
        devices.DeviceTables(tmp_path).current(NMOS, "tt", 27.0, 0.6, 0.6, 1.0, 1.0)


def garbled_tables(tmp_path):
    real = devices.table_path(NMOS).read_bytes()
    yield "junk bytes", b"not a table\n" * 10
    yield "truncated file", real[: len(real) // 2]
    data = stored(NMOS)
    for label, change in (("missing quantity", lambda d: d.pop("gds")),
                          ("wrong shape", lambda d: d.update(cgd=d["cgd"][:, :, :-1])),
                          ("edited note", lambda d: d.update(note=np.array("edited"))),
                          ("not a number", lambda d: d["id"].__setitem__((0, 0, 0, 0, 0, 0), np.nan)),
                          ("unsorted axis", lambda d: d.update(vgs=d["vgs"][::-1].copy()))):
        copy = {key: value.copy() for key, value in data.items()}
        change(copy)
        path = tmp_path / "crafted.npz"
        np.savez(path, **copy)
        yield label, path.read_bytes()


def test_garbled_tables_raise(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for label, content in garbled_tables(tmp_path):
        devices.table_path(NMOS, folder).write_bytes(content)
        print(f"garbled table: {label}")
        with pytest.raises(devices.TableError):
            devices.DeviceTables(folder).current(NMOS, "tt", 27.0, 0.6, 0.6, 1.0, 1.0)


def test_a_faithful_copy_loads(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    np.savez(devices.table_path(NMOS, folder), **stored(NMOS))
    copy = devices.DeviceTables(folder)
    assert copy.current(NMOS, "tt", 27.0, 0.63, 0.6, 1.1, 1.0) == TABLES.current(NMOS, "tt", 27.0, 0.63, 0.6, 1.1, 1.0)


# Queries outside the tables

INSIDE = {"device": NMOS, "corner": "tt", "temp": 27.0, "vgs": 0.6, "vds": 0.6, "l": 1.0, "w": 1.0, "nf": 1}
OUTSIDE = [
    ("vgs", 1.21), ("vgs", -0.01), ("vds", 0.049), ("vds", 1.21), ("l", 0.129), ("l", 10.1),
    ("w", 0.149), ("w", 10.1), ("temp", -20.1), ("temp", 85.1), ("corner", "sf"), ("device", "sg13_hv_nmos"),
    ("vgs", math.nan), ("nf", 0), ("nf", 1.5),
]


@pytest.mark.parametrize("name,value", OUTSIDE)
def test_query_outside_the_table_raises(name, value):
    query = dict(INSIDE, **{name: value})
    with pytest.raises(devices.TableRangeError):
        TABLES.current(query["device"], query["corner"], query["temp"], query["vgs"], query["vds"],
                       query["l"], query["w"], query["nf"])


def test_finger_width_past_the_table_raises():
    assert TABLES.current(NMOS, "tt", 27.0, 0.6, 0.6, 1.0, 20.0, 2) > 0
    with pytest.raises(devices.TableRangeError):
        TABLES.current(NMOS, "tt", 27.0, 0.6, 0.6, 1.0, 20.2, 2)
    with pytest.raises(devices.TableRangeError):
        TABLES.current(NMOS, "tt", 27.0, 0.6, 0.6, 1.0, 0.29, 2)


def test_table_edges_are_inside():
    for temp, vgs, vds, l, w in ((-20.0, 0.0, 0.05, 0.13, 0.15), (85.0, 1.2, 1.2, 10.0, 10.0)):
        assert TABLES.current(PMOS, "ff", temp, vgs, vds, l, w) > 0


@pytest.mark.parametrize("vds,w,nf", [(0.049, 1.0, 1), (1.21, 1.0, 1), (0.6, 0.29, 2), (0.6, 1.0, 0)])
def test_junction_query_outside_the_table_raises(vds, w, nf):
    with pytest.raises(devices.TableRangeError):
        TABLES.cdb(NMOS, "tt", 27.0, vds, w, nf)


# Generator helpers

def test_wrdata_reader(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" v-sweep a b\n 0 1 2\n 0.1 3 4\n")
    sweep, columns = devices.read_wrdata(path, ["a", "b"], rows=2)
    assert list(sweep) == [0, 0.1] and list(columns["b"]) == [2, 4]
    for text in (" v-sweep a\n 0 1\n", " v-sweep a b\n 0 1 x\n", " v-sweep a b\n 0 1 2\n", ""):
        path.write_text(text)
        with pytest.raises(devices.GenerationError):
            devices.read_wrdata(path, ["a", "b"], rows=2)
    with pytest.raises(devices.GenerationError):
        devices.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_table_writer_is_repeatable(tmp_path):
    arrays = {"note": np.array(devices.NOTE), "values": np.linspace(0, 1, 7, dtype=np.float32)}
    devices.write_table(tmp_path / "a.npz", arrays)
    devices.write_table(tmp_path / "b.npz", arrays)
    assert (tmp_path / "a.npz").read_bytes() == (tmp_path / "b.npz").read_bytes()
    with np.load(tmp_path / "a.npz", allow_pickle=False) as archive:
        np.testing.assert_array_equal(archive["values"], arrays["values"])


def test_mantissa_rounding():
    values = np.array([1.0, 1 / 3, -2.5e-15, 7.77e-21], dtype=np.float32)
    rounded = devices.round_mantissa(values)
    assert np.all(np.abs(rounded / values - 1) <= 2.0 ** -(devices.MANTISSA_BITS + 1))
    np.testing.assert_array_equal(devices.round_mantissa(rounded), rounded)


def test_drain_diffusion_follows_the_kit_subcircuit():
    assert devices.drain_diffusion(10.0) == pytest.approx((3.4, 20.68))
    assert devices.drain_diffusion(10.0, 2) == pytest.approx((1.9, 10.76))
    assert devices.drain_diffusion(20.0, 4) == pytest.approx((3.8, 21.52))
