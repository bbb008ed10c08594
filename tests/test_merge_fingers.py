import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

SCHEMATIC = """* two pass devices of two fingers and a lone NMOS
.subckt cell VIN VOUT PG VSS
XM1 VOUT PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='x' mult=1 m=1
XM2 VOUT PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2 ad='0' as='0' mult=1 m=1
XM3 PG VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 mult=1 m=1
XC1 PG VOUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
"""

MAGIC = """* NGSPICE file created from cell.ext - technology: sky130A

.subckt cell VSS PG VIN VOUT
X0 VOUT PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X1 VIN PG VOUT VIN sky130_fd_pr__pfet_g5v0d10v5 ad=5 pd=6 as=7 ps=8 w=10 l=0.5
X2 VOUT PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X3 VOUT PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X4 PG VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=1.6 as=0.3 ps=1.6 w=1 l=2
X5 PG VOUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 PG VOUT 0.5f
C1 PG SUB 2.5f $ **FLOATING
.ends
"""


class Merge(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        root = Path(self.directory.name)
        self.schematic = root / "schematic.spice"
        self.magic = root / "magic.spice"
        self.schematic.write_text(SCHEMATIC)
        self.magic.write_text(MAGIC)

    def tearDown(self):
        self.directory.cleanup()

    def run_merge(self, magic=None):
        if magic is not None:
            self.magic.write_text(magic)
        return merge_fingers.merge(self.magic, self.schematic)

    def devices(self, text):
        return [line.split() for line in text.splitlines() if line.startswith("X")]

    def test_four_fingers_become_the_two_schematic_devices(self):
        text, merged, fingers = self.run_merge()
        self.assertEqual((merged, fingers), (3, 5))
        pass_devices = [d for d in self.devices(text) if "pfet" in d[5]]
        self.assertEqual(len(pass_devices), 2)
        for device in pass_devices:
            self.assertEqual(device[1:5], ["VOUT", "PG", "VIN", "VIN"])
            self.assertIn("w=20", device)
            self.assertIn("nf=2", device)

    def test_reversed_finger_brings_its_areas_to_the_right_side(self):
        text, _, _ = self.run_merge()
        first = [d for d in self.devices(text) if "pfet" in d[5]][0]
        # X0, X2, X3 as they are (ad 1) and X1 turned round (its as 7 is the VOUT side),
        # ad 10 and as 14 in all, shared by the two devices
        self.assertIn("ad=5", first)
        self.assertIn("as=7", first)
        self.assertIn("pd=7", first)
        self.assertIn("ps=9", first)

    def test_ports_in_schematic_order_and_capacitors_kept(self):
        text, _, _ = self.run_merge()
        self.assertIn(".subckt cell VIN VOUT PG VSS", text)
        self.assertIn("C0 PG VOUT 0.5f", text)
        self.assertIn("X5 PG VOUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10", text)

    def test_substrate_tied_to_ground(self):
        text, _, _ = self.run_merge()
        self.assertIn("C1 PG 0 2.5f", text)
        self.assertNotIn("SUB", text)
        self.assertNotIn("FLOATING", text)

    def test_odd_finger_count_shared_out(self):
        magic = MAGIC.replace("X3 VOUT PG VIN VIN", "X3 VOUT PG VIN VIN").replace(
            "X4 PG", "X6 VOUT PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=2 as=3 ps=4 "
            "w=10 l=0.5\nX4 PG")
        text, _, _ = self.run_merge(magic)
        counts = sorted(d[-1] for d in self.devices(text) if "pfet" in d[5])
        self.assertEqual(counts, ["nf=2", "nf=3"])

    def test_vsubs_tied_to_ground(self):
        text, _, _ = self.run_merge(MAGIC.replace("C1 PG SUB 2.5f $ **FLOATING", "C1 PG VSUBS 2.5f"))
        self.assertIn("C1 PG 0 2.5f", text)

    def test_two_floating_nodes_fail(self):
        with self.assertRaises(merge_fingers.NetlistError):
            self.run_merge(MAGIC.replace("C1 PG SUB 2.5f $ **FLOATING",
                                         "C1 PG SUB 2.5f $ **FLOATING\nC2 VIN VSUBS 1f"))

    def test_other_ports_fail(self):
        with self.assertRaises(merge_fingers.NetlistError):
            self.run_merge(MAGIC.replace(".subckt cell VSS PG VIN VOUT", ".subckt cell PG VIN VOUT"))

    def test_missing_ends_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            self.run_merge(MAGIC.replace(".ends", ""))

    def test_garbled_number_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            self.run_merge(MAGIC.replace("w=10 l=0.5\nX1", "w=ten l=0.5\nX1"))

    def test_missing_file_fails(self):
        self.assertEqual(merge_fingers.main(["merge_fingers.py", str(self.magic) + ".none",
                                             str(self.schematic), "/dev/null"]), 1)


if __name__ == "__main__":
    unittest.main()
