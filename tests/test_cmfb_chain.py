import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def subckt_body(path, name):
    """Instance lines of one subcircuit, comments dropped and spacing normalized."""
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise AssertionError(f"{path}: no subcircuit {name}")
    lines = []
    for line in match.group(1).splitlines():
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return lines


class CmfbChain(unittest.TestCase):
    def test_chain_wires_the_macro(self):
        # Only each gain cell's VCM pin may differ.
        macro = subckt_body("netlist/pisvga.spice", "pisvga")
        chain = [re.sub(r"^(xg(\d) .*) VCM\2 ", r"\1 VCM ", line) for line in subckt_body("benches/cmfb.sp", "cmfb_chain")]
        self.assertEqual(chain, macro)

    def test_each_cell_has_its_own_pin(self):
        chain = subckt_body("benches/cmfb.sp", "cmfb_chain")
        for cell in (1, 2, 3):
            instance = [line for line in chain if line.startswith(f"xg{cell} ")]
            self.assertEqual(len(instance), 1)
            self.assertIn(f" VCM{cell} ", instance[0])

    def test_fixture_is_the_shared_one(self):
        with open(os.path.join(ROOT, "benches", "fixture.inc")) as handle:
            fixture = [" ".join(line.split()) for line in handle if line.strip() and not line.startswith("*")]
        with open(os.path.join(ROOT, "benches", "cmfb.sp")) as handle:
            bench = {" ".join(line.split()) for line in handle}
        for line in fixture:
            if not line.startswith("xdut "):
                self.assertIn(line, bench)


if __name__ == "__main__":
    unittest.main()
