"""Unit tests of the equivalent columns: the class check of benches/arowbench.py, the macro
arow_eq and rf_colk written by macro/gen_macro.py, and the cells that the generated decks
preset."""
import os
import sys
import unittest

import support as h
import arowbench as ab

sys.path.insert(0, os.path.join(h.ROOT, "macro"))
import gen_macro as gm  # noqa: E402
import gen_benches as gb  # noqa: E402


def subckt(text, name):
    """(pins, element lines) of .subckt name in a netlist text."""
    lines = text.split("\n")
    start = next(i for i, l in enumerate(lines) if l.startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(f".ends {name}"))
    pins = [p for p in lines[start].split()[2:] if "=" not in p]
    return pins, [l for l in lines[start + 1:end] if l and not l.startswith("*")]


class ClassUniform(unittest.TestCase):
    def test_schedules_of_the_reduced_benches(self):
        self.assertTrue(ab.class_uniform(ab.checker_schedule(), gm.EQ_CLASSES))
        self.assertTrue(ab.class_uniform(ab.readpath_schedule(), gm.EQ_CLASSES))

    def test_a_word_that_breaks_a_class(self):
        cyc = [ab.Cycle(write=(3, 0x5555)), ab.Cycle(write=(4, 0x0004))]
        self.assertFalse(ab.class_uniform(cyc, gm.EQ_CLASSES))

    def test_a_preset_word_that_breaks_a_class(self):
        self.assertFalse(ab.class_uniform([], gm.EQ_CLASSES, {2: 0x0002}))
        self.assertTrue(ab.class_uniform([], gm.EQ_CLASSES, {2: 0x7FFF}))

    def test_column_15_is_its_own(self):
        # rf_core's column is simulated itself: its bit may differ from every class
        self.assertTrue(ab.class_uniform([ab.Cycle(write=(0, 0x8000))], gm.EQ_CLASSES))

    def test_deck_generator_refuses_a_mixed_schedule(self):
        cyc = [ab.Cycle(write=(0, 0x0001))]
        with self.assertRaises(SystemExit):
            gb.waveform_deck("t", [], cyc, ["v(CLK)"], "t.dat")


class Classes(unittest.TestCase):
    def test_classes_cover_columns_0_to_14_once(self):
        cols = sorted(c for cls in gm.EQ_CLASSES.values() for c in cls)
        self.assertEqual(cols, list(range(15)))
        for rep, cls in gm.EQ_CLASSES.items():
            self.assertIn(rep, cls)


class EquivalentColumn(unittest.TestCase):
    def setUp(self):
        self.pins, self.body = subckt("\n".join(gm.equivalent_column()), "rf_colk")

    def test_every_shared_pin_multiplied(self):
        shared = [p for p in self.pins if p not in gm.OWN_PINS]
        self.assertEqual(len(shared), 16 * 3 + 7)
        for p in shared:
            self.assertIn(f"Vs_{p} {p} {p}_i 0", self.body)
            self.assertIn(f"Fk_{p} {p} 0 Vs_{p} {{k-1}}", self.body)

    def test_own_pins_pass_straight(self):
        xc = next(l for l in self.body if l.startswith("Xc "))
        inner = xc.split()[1:-1]
        self.assertEqual(len(inner), len(self.pins))
        for p, q in zip(self.pins, inner):
            self.assertEqual(q, p if p in gm.OWN_PINS else f"{p}_i")
        self.assertEqual(xc.split()[-1], "rf_col")


class MacroEq(unittest.TestCase):
    def setUp(self):
        text = gm.macro_eq()
        self.pins, self.body = subckt(text, "arow_eqc")
        self.full_pins, self.full = subckt(gm.macro(), "arow_g")

    def test_same_pins_as_arow(self):
        outer, _ = subckt(gm.macro_eq(), "arow_eq")
        arow, _ = subckt(gm.macro(), "arow")
        self.assertEqual(outer, arow)

    def test_class_sizes(self):
        for rep, cls in gm.EQ_CLASSES.items():
            line = next(l for l in self.body if l.startswith(f"Xcol{rep} "))
            self.assertTrue(line.endswith(f"rf_colk k={len(cls)}"), line)
            self.assertIn(f"WD{rep} ", line)

    def test_outputs_copied(self):
        for rep, cls in gm.EQ_CLASSES.items():
            for c in cls:
                if c != rep:
                    self.assertIn(f"Eqa{c} QA{c} 0 QA{rep} 0 1", self.body)
                    self.assertIn(f"Eqb{c} QB{c} 0 QB{rep} 0 1", self.body)

    def test_blocks_other_than_columns_as_in_arow(self):
        def blocks(lines):
            out = []
            for l in lines:
                if l.startswith("Xcol") or l.startswith("Eq"):
                    continue
                f = l.split()
                out.append(" ".join(x if not x.startswith("VDD") else "VDD" for x in f))
            return sorted(out)
        self.assertEqual(blocks(self.body), blocks(self.full))


class PresetCells(unittest.TestCase):
    def test_paths_of_the_simulated_columns(self):
        paths = gb.cell_paths(eq=True)
        cols = sorted({c for _, c, _ in paths})
        self.assertEqual(cols, sorted(gm.EQ_CLASSES) + [15])
        self.assertEqual(len(paths), 16 * len(cols))
        d = {(r, c): p for r, c, p in paths}
        self.assertEqual(d[(9, 1)], "xdut.x0.xcol1.xc.xs1.xc1.")
        self.assertEqual(d[(3, 15)], "xdut.x0.xcol15.xcore.xc3_")
        self.assertEqual(d[(12, 15)], "xdut.x0.xcol15.xs1.xc4.")

    def test_presets(self):
        ic = "\n".join(gb.ic_lines({0: 0x0000, 1: 0xFFFF}, eq=True))
        self.assertIn(".ic v(xdut.x0.xcol0.xc.xs0.xc1.q)={1*vdd}", ic)
        self.assertIn(".ic v(xdut.x0.xcol15.xcore.xc0_q)={0*vdd}", ic)
        self.assertIn(".ic v(xdut.x0.xcol15.xcore.xc1_q)={1*vdd}", ic)


if __name__ == "__main__":
    unittest.main()
