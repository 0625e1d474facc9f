"""A subcircuit read back from a netlist text (icicle.circuits.subckt.read, Kit.read_mos,
Kit.read_cap): what a bench simulated when a test hands it an edited copy.  The generated
blocks read back equal to themselves except where the text rounds a size (the text is what
is simulated); an edited size is read as edited; a missing subcircuit, a missing .ends, an
unknown block name of a bench's texts are refused before any simulation."""
from __future__ import annotations

import pytest

from icicle import kit as kitmod
from icicle.circuits import ota_lean as ol
from icicle.circuits import subckt as sub
from icicle.sim import bias_lean_benches as bb
from icicle.sim import ota_lean_benches as ob

KITS = ("sky130", "sg13g2")


def _blocks(kit):
    k, p = kitmod.load(kit), ob.load_plan(kit)
    return k, p, [ol.build(k, p, "ota1"), ol.build(k, p, "ota2"), ol.bias_block(k, p)]


@pytest.mark.parametrize("kit", KITS)
def test_generated_blocks_read_back(kit):
    k, _, blocks = _blocks(kit)
    for s in blocks:
        r = sub.read(k, s.spice(), s.name, s)
        assert r.ports == s.ports and [d.name for d in r.devices] == [d.name for d in s.devices]
        for a, b in zip(s.devices, r.devices):
            assert (a.kind, a.nodes, a.nf, a.m, a.match, a.role) == \
                (b.kind, b.nodes, b.nf, b.m, b.match, b.role), (a, b)
            # the sizes as the text states them (4 significant digits)
            assert (b.w, b.l) == (k.as_written(a.w), k.as_written(a.l)), (a, b)


@pytest.mark.parametrize("kit", KITS)
def test_an_edited_size_is_read_as_edited(kit):
    k, _, (ota, _, _) = _blocks(kit)
    d = next(x for x in ota.devices if x.kind in ("nmos", "pmos"))
    line = ota.line(d)
    edited = ota.spice().replace(line, k.mos(d.name, d.kind, *d.nodes, w=d.w, l=2 * d.l,
                                             nf=d.nf, m=d.m))
    r = sub.read(k, edited, ota.name, ota)
    got = next(x for x in r.devices if x.name == d.name)
    assert got.l == pytest.approx(k.as_written(2 * d.l)) and got.l != pytest.approx(d.l)
    # the other kit's line form is no MOSFET of this kit
    other = kitmod.load(next(x for x in KITS if x != kit))
    assert other.read_mos(line) is None and k.read_mos(line)["name"] == d.name


def test_refused_texts():
    k, p, (ota, _, bias) = _blocks("sky130")
    with pytest.raises(ValueError, match="no subcircuit 'zz'"):
        sub.read(k, ota.spice(), "zz")
    with pytest.raises(ValueError, match="no .ends"):
        sub.read(k, ota.spice().replace(f".ends {ota.name}", ""), ota.name)
    with pytest.raises(ob.BenchError, match="unknown block"):
        ob.netlist(k, p, "ota1", {"otax": ota.spice()})
    with pytest.raises(ob.BenchError, match="not simulated here"):
        ob.run("sky130", which=("ota1",), texts={"ota2": {"ota": ota.spice()}},
               progress=False)
    with pytest.raises(ob.BenchError, match="unknown block"):
        bb.netlist(k, p, texts={"bias2": bias.spice()})


@pytest.mark.parametrize("kit", KITS)
def test_texts_equal_to_the_generated_change_nothing(kit):
    """A bench handed the generated texts simulates the same netlist and the same devices."""
    k, p, (ota, _, bias) = _blocks(kit)
    a = ob.netlist(k, p, "ota1")
    b = ob.netlist(k, p, "ota1", {"ota": ota.spice(), "bias": bias.spice()})
    assert a["text"] == b["text"]
    assert [x["label"] for x in ob.device_list(a)] == [x["label"] for x in ob.device_list(b)]
    assert bb.netlist(k, p)["text"] == bb.netlist(k, p, texts={"bias": bias.spice()})["text"]
