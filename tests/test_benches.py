"""Benches that break a loop must wire the same cells as the parent does, or use the parent's own probes."""

import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def elements(lines, names):
    found = set()
    for line in lines:
        line = line.split(";")[0].strip().lower()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        found.add(" ".join(names.get(word, word) for word in line.split()))
    return found


def numbat_probes():
    """numbat's zero-volt sources, as {name: (plus, minus)}."""
    probes = {}
    for line in (ROOT / "spice/numbat.sp").read_text().splitlines():
        words = line.split(";")[0].lower().split()
        if len(words) == 4 and words[0].startswith("v") and words[3] == "0":
            probes[words[0]] = (words[1], words[2])
    return probes


def cmstab_probes():
    """The numbat sources whose AC magnitude cmstab sets."""
    text = (ROOT / "benches/cmstab.sp").read_text().lower()
    return set(re.findall(r"@v\.xdut\.(\w+)\[acmag\]", text))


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


class CmstabProbes(unittest.TestCase):
    def test_bench_keeps_no_copy(self):
        lines = (ROOT / "benches/cmstab.sp").read_text().lower().splitlines()
        devices = [line for line in lines if line[:1] in ("x", "m", "c", "r")]
        self.assertEqual([line.split()[-1] for line in devices], ["numbat"])

    def test_probes_sit_in_the_sense_lines(self):
        probes = numbat_probes()
        self.assertEqual(cmstab_probes(), set(probes))
        self.assertEqual({minus for plus, minus in probes.values()}, {"x1p", "x1n", "outp", "outn"})


if __name__ == "__main__":
    unittest.main()
