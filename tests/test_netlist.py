import pytest

from leyrelock import netlist, sim


def test_count_follows_instances(tmp_path):
    leaf = tmp_path / "leaf.sp"
    leaf.write_text("* leaf\n.subckt leaf a b vss\nn1 a b vss vss nmos_lvt l=20n nfin=2\n"
                    "n2 b a vss vss nmos_lvt\n+ l=20n nfin=2\nc1 a vss 1f\n.ends leaf\n")
    top = tmp_path / "top.sp"
    top.write_text("* top\n.subckt top a b vss\nx1 a b vss leaf\nx2 b a vss\n+ leaf\n"
                   "n3 a a vss vss nmos_lvt l=20n nfin=1\n.ends top\n")
    table = netlist.subcircuits([leaf, top])
    assert netlist.count(table, "leaf") == 2
    assert netlist.count(table, "top") == 5


def test_unknown_subcircuit_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt top a vss\nx1 a vss missing\n.ends\n")
    with pytest.raises(KeyError):
        netlist.count(netlist.subcircuits([top]), "top")


def test_run_folder_from_argument_or_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sim.SimError):
        sim.run_folder(None)
    assert sim.run_folder(str(tmp_path / "given")) == (tmp_path / "given").resolve()
    assert (tmp_path / "given").is_dir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert sim.run_folder(None) == (tmp_path / "signoff").resolve()
    assert sim.run_folder(str(tmp_path / "given")) == (tmp_path / "given").resolve()


def cell(*lines):
    return "\n".join([".subckt mirror in out vdd", *lines, ".ends mirror", ""])


def test_two_identical_lines_merge_to_their_summed_fins():
    text = cell("n_a out in vdd vdd pmos_lvt l=40n nfin=6", "n_b out in vdd vdd pmos_lvt l=40n nfin=6")
    assert netlist.merge_parallel(text) == cell("n_a out in vdd vdd pmos_lvt l=40n nfin=12")


def test_names_merge_without_regard_to_case():
    text = cell("n_a OUT in VDD vdd PMOS_LVT L=40n nfin=6", "n_b out IN vdd VDD pmos_lvt l=4e-8 NFIN=2")
    assert netlist.merge_parallel(text) == cell("n_a OUT in VDD vdd PMOS_LVT L=40n nfin=8")


@pytest.mark.parametrize("second", [
    "n_b out vdd vdd vdd pmos_lvt l=40n nfin=6",
    "n_b out in vdd vdd pmos_slvt l=40n nfin=6",
    "n_b out in vdd vdd pmos_lvt l=20n nfin=6",
    "n_b out in vdd vdd pmos_lvt l=40n nfin=6 delvtrand=0.004",
    "n_b out in vdd vdd pmos_lvt l=40n nfin=6 m=2",
    "n_b out in vdd vdd pmos_lvt l=40n nfin={2*fins}",
])
def test_different_devices_stay_apart(second):
    text = cell("n_a out in vdd vdd pmos_lvt l=40n nfin=6", second)
    assert netlist.merge_parallel(text) == text


def test_delvtrand_on_the_first_keeps_both():
    text = cell("n_a out in vdd vdd pmos_lvt l=40n nfin=6 delvtrand=-0.01", "n_b out in vdd vdd pmos_lvt l=40n nfin=6")
    assert netlist.merge_parallel(text) == text


def test_order_and_comments_are_kept():
    text = cell("* diode",
                "n_diode_a in in vdd vdd pmos_lvt l=40n nfin=6 $ first diode",
                "r_load out 0 10k $ load",
                "n_copy_a out in vdd vdd pmos_lvt l=40n nfin=6 $ first copy",
                "",
                "* second half",
                "n_diode_b in in vdd vdd pmos_lvt l=40n nfin=6 $ second diode",
                "n_copy_b out in vdd vdd pmos_lvt l=40n nfin=6  $ second copy",
                "c_out out 0 1f")
    assert netlist.merge_parallel(text) == cell("* diode",
                                                "n_diode_a in in vdd vdd pmos_lvt l=40n nfin=12 $ first diode",
                                                "r_load out 0 10k $ load",
                                                "n_copy_a out in vdd vdd pmos_lvt l=40n nfin=12 $ first copy",
                                                "",
                                                "* second half",
                                                "c_out out 0 1f")


def test_continuation_lines_are_kept_or_joined_where_needed():
    text = cell("n_a out in vdd vdd pmos_lvt $ copy",
                "+ l=40n nfin=6 $ on its own line",
                "n_b out in vdd vdd pmos_lvt l=40n",
                "+ nfin=6",
                "n_c out in vdd vdd pmos_lvt l=40n nfin=6")
    assert netlist.merge_parallel(text) == cell("n_a out in vdd vdd pmos_lvt $ copy",
                                                "+ l=40n nfin=18 $ on its own line")
    split = cell("n_a out in vdd vdd pmos_lvt l=40n nfin =", "+ 6 $ split value", "n_b out in vdd vdd pmos_lvt l=40n nfin=2")
    assert netlist.merge_parallel(split) == cell("n_a out in vdd vdd pmos_lvt l=40n nfin = 8 $ split value")


def test_lines_outside_a_subcircuit_and_other_cells_are_untouched():
    twice = "n_a out in vdd vdd pmos_lvt l=40n nfin=6\nn_b out in vdd vdd pmos_lvt l=40n nfin=6\n"
    text = f"* top\n{twice}.subckt INVx2_ASAP7_75t_R a y vdd\n{twice}.ends\n.subckt cp_servo a b\n{twice}.ends\n"
    merged = netlist.merge_parallel(text, ["cp_servo"])
    assert merged == text.replace(f"b\n{twice}", "b\nn_a out in vdd vdd pmos_lvt l=40n nfin=12\n")
    assert netlist.merge_parallel(text.replace("\n", "\r\n"), ["cp_servo"]) == merged.replace("\n", "\r\n")


@pytest.mark.parametrize("garbled", [
    "n_b out in vdd pmos_lvt l=40n nfin=6",
    "n_b out in vdd vdd pmos_lvt l=40n nfin 6",
    "n_b out in vdd vdd pmos_lvt l=40n nfin=0",
    "n_b out in vdd vdd pmos_lvt l=40n nfin=2.5",
    "n_b out in vdd vdd pmos_lvt l=40n nfin=six",
    "n_b out in vdd vdd pmos_lvt l=40n nfin=6 l=20n",
    "n_b out in vdd vdd pmos_lvt l=40n nfin=6 ; comment",
])
def test_garbled_device_line_fails(garbled):
    with pytest.raises(netlist.NetlistError):
        netlist.merge_parallel(cell("n_a out in vdd vdd pmos_lvt l=40n nfin=6", garbled))


MIRROR = "\n".join(
    [".subckt split_mirror in out vdd"]
    + [f"n_diode_{k} in in vdd vdd pmos_lvt l=40n nfin=6 $ diode" for k in range(4)]
    + [f"n_copy_{k} out in vdd vdd pmos_lvt l=40n nfin=6 $ copy" for k in range(8)]
    + [".ends split_mirror",
       "v_supply vdd 0 0.7",
       "i_reference in 0 10u",
       "v_out out 0 0.3",
       "x_mirror in out vdd split_mirror"])


def test_merged_mirror_has_the_same_operating_point(tmp_path):
    merged = netlist.merge_parallel(MIRROR)
    devices = [line for line in merged.splitlines() if line.startswith("n_")]
    assert devices == ["n_diode_0 in in vdd vdd pmos_lvt l=40n nfin=24 $ diode",
                       "n_copy_0 out in vdd vdd pmos_lvt l=40n nfin=48 $ copy"]

    # Turn off the 10 GOhm shunts and tighten the tolerances, since the shunts also load each
    # instance's internal nodes and the Newton stop would hide a difference of 1e-6
    corner = sim.Corner("tt", tmp_path)
    control = "\n".join(["option rshunt=1e30 reltol=1e-9 vntol=1e-12 abstol=1e-18", "set numdgt=12", "op",
                         "print all", "let i_supply = i(v_supply)", "print i_supply", "let i_out = i(v_out)",
                         "print i_out"])
    split_figures = sim.run(corner, "mirror_split", MIRROR, control)
    merged_figures = sim.run(corner, "mirror_merged", merged, control)
    print(f"split {split_figures}")
    print(f"merged {merged_figures}")

    assert set(split_figures) == set(merged_figures) >= {"in", "out", "vdd", "i_supply", "i_out"}
    for key, value in split_figures.items():
        assert merged_figures[key] == pytest.approx(value, rel=1e-6, abs=1e-15), key
    assert abs(split_figures["i_out"]) / 10e-6 == pytest.approx(2.0, rel=0.15)
    assert 0.2 < split_figures["vdd"] - split_figures["in"] < 0.6


def test_corner_includes_merged_copies_and_keeps_its_cells(tmp_path):
    corner = sim.Corner("tt", tmp_path)
    included = corner.includes().split()[1::2]
    assert included[0] == corner.header[0]
    copies = included[1:]
    assert all(path.startswith(str(tmp_path / "merged")) for path in copies)
    assert [name.rsplit("/", 1)[1] for name in copies] == [name.rsplit("/", 1)[1] for name in corner.netlists()]
    assert all(str(sim.SPICE) in path for path in corner.cells[:-1])

    # the kit's cells come through unchanged
    kit = tmp_path / "merged" / "kit_cells.spice"
    assert kit.read_bytes() == (tmp_path / "kit_cells.spice").read_bytes()

    # the servo's split pair merges, while the device count follows the files as written
    servo = (tmp_path / "merged" / "cp_servo.sp").read_text()
    written = (sim.SPICE / "cp_servo.sp").read_text()
    assert servo.count("\nnm_") < written.count("\nnm_")
    assert "nm_plus_b" in written and "nm_plus_b" not in servo
    assert netlist.device_count(corner, "cp_servo") == written.count("\nnm_")
    assert netlist.simulated_device_count(corner, "cp_servo") == servo.count("\nnm_")


def test_signoff_netlist_merges_own_cells_only(tmp_path, monkeypatch):
    twice = "n_a y a vss vss nmos_lvt l=20n nfin=2\nn_b y a vss vss nmos_lvt l=20n nfin=2\n"
    cells = tmp_path / "cells.spice"
    cells.write_text(f"* The cells of bench trial\n.subckt INVx2_ASAP7_75t_R VSS VDD A Y\n{twice}.ends\n"
                     f".subckt cp_servo a y vss\n{twice}.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    for key, value in {"HEADER": header, "NETLIST": cells, "DIR": tmp_path, "CORNER": "tt",
                       "VDD": 0.7, "TEMP": 25}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    corner = sim.Corner()
    assert corner.cells == [str(cells)]
    corner.includes(parents=[])
    merged = (tmp_path / "merged" / "cells.spice").read_text()
    assert merged == cells.read_text().replace(f"y vss\n{twice}", "y vss\nn_a y a vss vss nmos_lvt l=20n nfin=4\n")


def test_garbled_cell_fails_the_includes(tmp_path, monkeypatch):
    corner = sim.Corner("tt", tmp_path)
    broken = tmp_path / "v2i.sp"
    broken.write_text(".subckt v2i a b vss\nnm_a a b vss nmos_lvt l=20n nfin=2\n.ends\n")
    corner.cells = [str(broken)]
    with pytest.raises(netlist.NetlistError):
        corner.includes(parents=[])
