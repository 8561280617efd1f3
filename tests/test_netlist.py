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
