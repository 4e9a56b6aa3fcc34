"""Tests of benches/gen_core_split.py, which types out the pd bench's split core."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_core_split", ROOT / "benches" / "gen_core_split.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

CORE = (ROOT / "spice" / "trasink_core.spice").read_text()


def cards(text):
    return [c for c in gen.joined(text.splitlines()) if c and not c.startswith("*")]


def test_core_split_keeps_every_card_but_the_supply():
    text, pins = gen.split(CORE)
    source = cards(CORE)
    out = cards(text)
    head = next(c for c in source if c.lower().startswith(".subckt"))
    source = source[source.index(head):]
    assert len(out) == len(source)
    assert out[0].split()[1] == gen.SPLIT_NAME
    ports = head.split()[2:]
    at = ports.index("vdd")
    assert out[0].split()[2:] == ports[:at] + pins + ports[at + 1:]
    assert out[-1].lower().split()[:2] == [".ends", gen.SPLIT_NAME]
    for before, after in zip(source[1:-1], out[1:-1]):
        old, new = before.split(), after.split()
        assert len(old) == len(new)
        for a, b in zip(old, new):
            assert a == b or (a == "vdd" and b in pins)
    assert not any("vdd" in c.split() for c in out)
    assert len(pins) == len(set(pins)) and "vdd_ref" in pins


def test_core_split_refuses_a_device_on_the_supply():
    broken = CORE.replace(".ends", "Rleak vdd vss 1e12\n.ends", 1)
    with pytest.raises(gen.SplitError, match="Rleak"):
        gen.split(broken)


def test_core_split_refuses_two_subcircuits():
    with pytest.raises(gen.SplitError):
        gen.split(CORE + "\n.subckt trasink_core a b\n.ends\n")
