import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
COPIED = ("xtail", "xm1p_a", "xqs1")
CELLS = (1, 2, 3)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise AssertionError(f"not a SPICE number: {text}")
    return float(f"{float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0):.9g}")


def instance_lines(path):
    """Instance lines of a file, comments dropped, keyed by instance name."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = {}
        for line in handle:
            line = line.split("$")[0].strip()
            if line.lower().startswith("x"):
                fields = line.split()
                lines.setdefault(fields[0].lower(), []).append(fields)
    return lines


def sizes(fields):
    """Model, width, length and fingers of a MOS instance, the kit's one finger by default."""
    params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    model = [field for field in fields[1:] if "=" not in field][-1]
    for name in ("w", "l"):
        if name not in params:
            raise AssertionError(f"{fields[0]}: no {name}")
    return (model, spice_number(params["w"]), spice_number(params["l"]), spice_number(params.get("ng", "1")))


class StackCopies(unittest.TestCase):
    def setUp(self):
        self.cell = instance_lines("netlist/gain_cell.spice")
        self.bench = instance_lines("benches/gain.sp")

    def test_each_cell_has_one_copy_of_each_device(self):
        for device in COPIED:
            self.assertEqual(len(self.cell.get(device, [])), 1, device)
            for cell in CELLS:
                self.assertEqual(len(self.bench.get(f"{device}_x{cell}", [])), 1, f"{device}_x{cell}")

    def test_copies_keep_the_cell_sizes(self):
        for device in COPIED:
            drawn = sizes(self.cell[device][0])
            for cell in CELLS:
                copy = sizes(self.bench[f"{device}_x{cell}"][0])
                self.assertEqual(copy[0], drawn[0], f"{device}_x{cell} model")
                for name, a, b in zip(("w", "l", "ng"), copy[1:], drawn[1:]):
                    self.assertEqual(a, b, f"{device}_x{cell} {name}")

    def test_sizes_see_every_difference(self):
        base = sizes("xa d g s b sg13_lv_nmos w=52u l=1u ng=13".split())
        self.assertEqual(base, sizes("xb d g s b sg13_lv_nmos w=52e-6 l=1000n ng=13".split()))
        for other in ("w=26u l=1u ng=13", "w=52u l=0.5u ng=13", "w=52u l=1u", "w=52u l=1u ng=16"):
            self.assertNotEqual(base, sizes(f"xc d g s b sg13_lv_nmos {other}".split()), other)
        self.assertEqual(sizes("xd d g s b sg13_lv_nmos w=4.5u l=0.13u".split())[3], 1)

    def test_size_without_width_fails(self):
        with self.assertRaises(AssertionError):
            sizes("xa d g s b sg13_lv_nmos l=1u".split())
        with self.assertRaises(AssertionError):
            sizes("xa d g s b sg13_lv_nmos w=4.5x l=1u".split())


class SinkCopy(unittest.TestCase):
    def test_copy_keeps_the_sink_size(self):
        buffer = instance_lines("netlist/buffer.spice")
        bench = instance_lines("benches/buffer.sp")
        self.assertEqual(len(buffer.get("xm_sink_p", [])), 1)
        self.assertEqual(len(bench.get("xm_sink_p_copy", [])), 1)
        self.assertEqual(sizes(bench["xm_sink_p_copy"][0]), sizes(buffer["xm_sink_p"][0]))


if __name__ == "__main__":
    unittest.main()
