"""Benches that break a loop inside a parent cell must wire the same cells as the parent does."""

import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# numbat's pins as the benches wire them
PINS = {"vdd": "vdd", "vss": "0", "en": "en", "iref": "iref", "d5": "d5", "d4": "d4", "d3": "d3", "d2": "d2",
        "d1": "d1", "d0": "d0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "vcm": "vcm"}
SENSE = {"s1p": "x1p", "s1n": "x1n", "s2p": "outp", "s2n": "outn"}


def elements(lines, names):
    found = set()
    for line in lines:
        line = line.split(";")[0].strip().lower()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        found.add(" ".join(names.get(word, word) for word in line.split()))
    return found


def numbat_body():
    lines = (ROOT / "spice/numbat.sp").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt numbat"))
    stop = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    return elements(lines[start + 1:stop], PINS)


def cmstab_copy():
    lines = (ROOT / "benches/cmstab.sp").read_text().splitlines()
    start = lines.index("* begin numbat copy")
    stop = lines.index("* end numbat copy")
    return elements(lines[start + 1:stop], SENSE)


def itune_wiring():
    """nt_itune's instances without its enable buffer, on the nets that vgbuf names them."""
    lines = (ROOT / "spice/nt_itune.sp").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt nt_itune"))
    stop = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    keep = [line for line in lines[start + 1:stop] if line.split() and not line.split()[0].lower().startswith("xen")]
    return elements(keep, {"vg": "out", "vss": "0", "eni": "en"})


def vgbuf_wiring():
    """vgbuf's instances, with the broken feedback line joined again."""
    lines = (ROOT / "benches/vgbuf.sp").read_text().splitlines()
    return elements([line for line in lines if line.lower().startswith("x")], {"fb": "out"})


class VgbufWiring(unittest.TestCase):
    def test_same_load_as_nt_itune(self):
        self.assertEqual(vgbuf_wiring(), itune_wiring())

    def test_a_moved_driver_is_seen(self):
        moved = {line.replace(" d1 t1 ", " d0 t1 ") for line in itune_wiring()}
        self.assertNotEqual(vgbuf_wiring(), moved)


class CmstabCopy(unittest.TestCase):
    def test_same_filter(self):
        self.assertEqual(cmstab_copy(), numbat_body())

    def test_a_changed_capacitor_is_seen(self):
        changed = {line.replace("w=63.1u", "w=62u") for line in numbat_body()}
        self.assertNotEqual(cmstab_copy(), changed)


if __name__ == "__main__":
    unittest.main()
