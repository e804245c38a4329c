import copy
import importlib.machinery
import importlib.util
import unittest
from pathlib import Path

loader = importlib.machinery.SourceFileLoader("delayfn_points", str(Path(__file__).with_name("delayfn_points")))
spec = importlib.util.spec_from_loader("delayfn_points", loader)
bench = importlib.util.module_from_spec(spec)
loader.exec_module(bench)

DECK = """* one pulse or step into INVx2_ASAP7_75t_R input A
* alters: cin cload @vsource[pwl]
vsource source 0 pwl(0 0 1p 0)
cin drive 0 1f
cload out 0 1f
.nodeset v(source)={source}
.save v(drive) v(out)
.end
"""


def condition_file():
    run = {"kind": "pulse", "polarity": 1, "complete": True, "pwl": "[ 0 0.7 1.013e-12 0.7 2.013e-12 0 ]",
           "stop": 40.0, "last_crossing": 12.5}
    return {
        "format": "cuvol-delayfn-condition 2",
        "max_step": 0.25,
        "condition": {"input_capacitance": 0.557, "load": 1.63, "top_up": 0.81},
        "decks": {"positive": DECK.format(source=0.7), "negative": DECK.format(source=0)},
        "runs": [
            {"kind": "step", "polarity": 1, "complete": True, "pwl": "[ 0 0.7 1.013e-12 0 ]", "stop": 30.0,
             "last_crossing": 5.0},
            run,
            dict(run, polarity=-1, pwl="[ 0 0 1.013e-12 0.7 2.013e-12 0 ]", stop=50.0, last_crossing=20.0),
            dict(run, complete=False, stop=25.0),
        ],
    }


class ProgramDecks(unittest.TestCase):
    def test_each_complete_pulse_gets_its_own_deck(self):
        decks = bench.program_decks(condition_file(), cut=False)
        self.assertEqual(len(decks), 2)
        self.assertIn("vsource source 0 pwl(0 0.7 1.013e-12 0.7 2.013e-12 0)", decks[0])
        self.assertIn(".nodeset v(source)=0.7", decks[0])
        self.assertIn(".nodeset v(source)=0", decks[1])
        self.assertIn("cin drive 0 0.557f", decks[0])
        self.assertIn("cload out 0 0.81f", decks[0])
        self.assertIn(".tran 0.25p 40p 0 0.25p", decks[0])
        self.assertIn(".tran 0.25p 50p 0 0.25p", decks[1])
        self.assertTrue(decks[0].rstrip().endswith(".end"))

    def test_cut_decks_stop_twenty_steps_after_the_last_crossing(self):
        decks = bench.program_decks(condition_file(), cut=True)
        self.assertIn(".tran 0.25p 17.5p 0 0.25p", decks[0])
        self.assertIn(".tran 0.25p 25p 0 0.25p", decks[1])

    def test_condition_without_its_top_up_capacitor_fails(self):
        data = condition_file()
        del data["condition"]["top_up"]
        with self.assertRaises(SystemExit):
            bench.program_decks(data, cut=False)

    def test_garbled_source_fails(self):
        data = condition_file()
        data["runs"][1]["pwl"] = "0 0.7 1.013e-12 0"
        with self.assertRaises(SystemExit):
            bench.program_decks(data, cut=False)

    def test_deck_without_its_source_line_fails(self):
        data = condition_file()
        data["decks"]["positive"] = data["decks"]["positive"].replace("vsource source 0 pwl(0 0 1p 0)", "")
        with self.assertRaises(SystemExit):
            bench.program_decks(data, cut=False)

    def test_missing_deck_of_a_polarity_fails(self):
        data = copy.deepcopy(condition_file())
        data["decks"]["negative"] = ""
        with self.assertRaises(SystemExit):
            bench.program_decks(data, cut=False)


class Spread(unittest.TestCase):
    def test_median_and_range_in_either_order(self):
        self.assertEqual(bench.spread([3.0, 1.0, 2.0]), "2.00 (1.00 to 3.00)")
        self.assertEqual(bench.spread([1.0, 3.0, 2.0]), "2.00 (1.00 to 3.00)")


if __name__ == "__main__":
    unittest.main()
